// Enable and bias-good sequencer of the opamp block, clocked at 10 MHz.
module sequencer #(
    parameter RELEASE = 3              // cycles from bias_ok seen high to clamp released
) (
    input  wire clk,
    input  wire enable,
    input  wire bias_ok,
    output reg  en = 1'b0,
    output reg  clamp = 1'b1
);

    // STATES
    localparam OFF       = 3'd0;
    localparam WAIT_LOW  = 3'd1;      // a bias_ok left high from before en rose is not trusted
    localparam WAIT_HIGH = 3'd2;
    localparam SETTLE    = 3'd3;
    localparam RUN       = 3'd4;

    reg [2:0] state = OFF;
    reg [3:0] count = 4'd0;

    // SYNCHRONISER
    // The second flop is held high while off. Otherwise WAIT_LOW would act on a low
    // sampled up to two cycles before en rose and accept a bias_ok that rose meanwhile.
    reg bias_meta = 1'b0;
    reg bias_sync = 1'b1;
    always @(posedge clk) begin
        bias_meta <= bias_ok;
        bias_sync <= state == OFF ? 1'b1 : bias_meta;
    end

    // STATE MACHINE
    always @(posedge clk) begin
        if (!enable) begin
            state <= OFF;
            en    <= 1'b0;
            clamp <= 1'b1;
            count <= 4'd0;
        end else begin
            case (state)
                OFF: begin
                    state <= WAIT_LOW;
                    en    <= 1'b1;
                    clamp <= 1'b1;
                end
                WAIT_LOW: if (!bias_sync) state <= WAIT_HIGH;
                WAIT_HIGH: if (bias_sync) begin
                    state <= SETTLE;
                    count <= 4'd0;
                end
                SETTLE: begin
                    if (!bias_sync) begin
                        state <= WAIT_HIGH;
                    end else if (count == RELEASE - 1) begin
                        state <= RUN;
                        clamp <= 1'b0;
                    end else begin
                        count <= count + 4'd1;
                    end
                end
                RUN: ;
                default: state <= OFF;
            endcase
        end
    end

endmodule
