`timescale 1ns / 1ps

module sequencer_tb;

    localparam integer RELEASE = 3;         // design value of the release count
    localparam realtime PERIOD = 100.0;     // 10 MHz

    reg clk = 1'b0;
    reg enable = 1'b0;
    reg bias_ok = 1'b0;
    wire en;
    wire clamp;

    sequencer dut (
        .clk(clk),
        .enable(enable),
        .bias_ok(bias_ok),
        .en(en),
        .clamp(clamp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // BIAS_OK MODEL
    // A rise is dropped when en falls before it is due. A fall always happens, so a
    // slow fall leaves bias_ok high into the next pulse.
    realtime rise_delay = 2030.0;
    realtime fall_delay = 3.0;
    reg rise_never = 1'b0;
    integer generation = 0;

    task automatic rise_after(input integer mine);
        #(rise_delay);
        if (mine == generation && !rise_never)
            bias_ok = 1'b1;
    endtask

    task automatic fall_after;
        #(fall_delay);
        bias_ok = 1'b0;
    endtask

    always @(en) begin
        generation = generation + 1;
        if (en)
            fork
                rise_after(generation);
            join_none
        else
            fork
                fall_after;
            join_none
    end

    // CASE BOOKKEEPING
    string name = "start";
    integer cases = 0;
    integer failed_cases = 0;
    integer case_failures = 0;
    integer failures = 0;                   // every case and between them
    integer releases = 0;                   // clamp falls in the current case

    task fail(input string what);
        failures = failures + 1;
        case_failures = case_failures + 1;
        if (case_failures <= 10)
            $display("FAIL %s: %s", name, what);
    endtask

    task start_case(input string case_name);
        name = case_name;
        cases = cases + 1;
        case_failures = 0;
        releases = 0;
    endtask

    task end_case;
        if (case_failures == 0) begin
            $display("PASS %s", name);
        end else begin
            failed_cases = failed_cases + 1;
            if (case_failures > 10)
                $display("FAIL %s: %0d failures in all", name, case_failures);
        end
        name = "between cases";
    endtask

    // EDGE CHECKS
    // Inputs are sampled at the edge and outputs 1 ns after it. A bias_ok sample counts
    // from the edge at which en rises, since bias_ok cannot have answered en yet there.
    // The sequencer acts on a sample two edges later, so clamp must fall exactly
    // RELEASE + 2 edges after the first high sample that follows a low one, provided
    // bias_ok stays high for the RELEASE samples after it.
    integer cycle = 0;
    integer low_cycle = -1;                 // last low sample since en rose
    integer high_cycle = -1;                // first high sample after low_cycle
    integer due = -1;                       // edge at which clamp must fall

    always @(posedge clk) begin : edge_checks
        reg sample;
        reg enable_sample;
        reg en_before;
        reg clamp_before;

        sample = bias_ok;
        enable_sample = enable;
        en_before = en;
        clamp_before = clamp;
        #1;
        cycle = cycle + 1;

        if (!enable_sample && (en || !clamp))
            fail($sformatf("cycle %0d: enable low but en %b and clamp %b after the edge", cycle, en, clamp));
        if (enable_sample && !en)
            fail($sformatf("cycle %0d: en low after the edge while enable is high", cycle));
        if (!en && !clamp)
            fail($sformatf("cycle %0d: clamp low while en is low", cycle));

        if (en && !en_before) begin
            low_cycle = -1;
            high_cycle = -1;
            if (!clamp)
                fail($sformatf("cycle %0d: clamp low as en rose", cycle));
        end

        if (en && clamp_before) begin
            if (!sample && (high_cycle < 0 || cycle <= high_cycle + RELEASE)) begin
                low_cycle = cycle;
                high_cycle = -1;
            end else if (sample && low_cycle >= 0 && high_cycle < 0) begin
                high_cycle = cycle;
            end
            due = high_cycle < 0 ? -1 : high_cycle + RELEASE + 2;

            if (!clamp) begin
                releases = releases + 1;
                if (due < 0)
                    fail($sformatf("cycle %0d: clamp fell before bias_ok was seen low and then high after en rose", cycle));
                else if (cycle != due)
                    fail($sformatf("cycle %0d: clamp fell, expected at cycle %0d (bias_ok seen high at cycle %0d, RELEASE %0d)",
                        cycle, due, high_cycle + 2, RELEASE));
            end else if (due >= 0 && cycle == due) begin
                fail($sformatf("cycle %0d: clamp still high, expected to fall (bias_ok seen high at cycle %0d, RELEASE %0d)",
                    cycle, high_cycle + 2, RELEASE));
            end
        end

        if (enable_sample && en_before && !clamp_before && clamp)
            fail($sformatf("cycle %0d: clamp rose again while enable stayed high", cycle));
    end

    // STIMULUS HELPERS
    // Inputs change at the falling edge, away from the sampling edge.
    task set_enable(input reg value);
        @(negedge clk);
        enable = value;
    endtask

    task cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    // Waits until clamp is low or the count runs out.
    task wait_release(input integer limit);
        integer waited;
        waited = 0;
        while (clamp && waited < limit) begin
            @(negedge clk);
            waited = waited + 1;
        end
        if (clamp)
            fail($sformatf("clamp still high %0d cycles later", limit));
    endtask

    // Drops enable and waits until bias_ok has fallen.
    task switch_off;
        set_enable(1'b0);
        @(negedge clk);
        if (en || !clamp)
            fail($sformatf("en %b and clamp %b after enable fell", en, clamp));
        cycles(20);
        if (bias_ok)
            fail("bias_ok still high 2 us after en fell");
    endtask

    task model_defaults;
        rise_delay = 2030.0;
        fall_delay = 3.0;
        rise_never = 1'b0;
    endtask

    task expect_releases(input integer count);
        if (releases != count)
            fail($sformatf("clamp fell %0d times, expected %0d", releases, count));
    endtask

    // CASES
    task case_normal;
        start_case("normal");
        model_defaults;
        set_enable(1'b1);
        wait_release(60);
        cycles(10);
        if (!en || clamp)
            fail($sformatf("en %b and clamp %b 10 cycles after the release", en, clamp));
        switch_off;
        expect_releases(1);
        end_case;
    endtask

    // bias_ok rises within a cycle of en, so the only low sample is the one taken as en rose.
    task case_fast;
        start_case("fast");
        model_defaults;
        rise_delay = 7.0;
        set_enable(1'b1);
        wait_release(20);
        switch_off;
        expect_releases(1);
        end_case;
    endtask

    // bias_ok of the last pulse falls slowly, so it is still high when enable rises again.
    task case_stale;
        start_case("stale");
        model_defaults;
        set_enable(1'b1);
        wait_release(60);
        fall_delay = 1230.0;
        set_enable(1'b0);
        cycles(4);
        set_enable(1'b1);
        if (!bias_ok)
            fail("setup: bias_ok already low when enable rose");
        @(negedge bias_ok);
        if (!clamp)
            fail("clamp fell on the stale bias_ok");
        wait_release(60);
        fall_delay = 3.0;
        switch_off;
        expect_releases(2);
        end_case;
    endtask

    // bias_ok rises while en is low, in the cycle before en rises, and stays high
    // until it is pulled low later in the pulse.
    task case_stale_recent;
        start_case("stale_recent");
        model_defaults;
        rise_never = 1'b1;
        @(posedge clk);
        #20 bias_ok = 1'b1;
        #20 enable = 1'b1;
        cycles(30);
        if (!clamp)
            fail("clamp fell on a bias_ok that rose before en");
        bias_ok = 1'b0;
        cycles(5);
        bias_ok = 1'b1;
        wait_release(20);
        switch_off;
        expect_releases(1);
        end_case;
    endtask

    task case_never;
        start_case("never");
        model_defaults;
        rise_never = 1'b1;
        set_enable(1'b1);
        cycles(2000);
        if (!en || !clamp)
            fail($sformatf("en %b and clamp %b after 200 us without bias_ok", en, clamp));
        switch_off;
        expect_releases(0);
        end_case;
    endtask

    // Enable falls while the sequencer waits for the low, for the high and while it
    // settles, and every time a new pulse must then release normally.
    task case_abort;
        start_case("abort");
        model_defaults;

        set_enable(1'b1);
        @(posedge en);
        cycles(1);
        switch_off;
        if (releases != 0)
            fail("clamp fell in a pulse cut short waiting for the low");

        set_enable(1'b1);
        @(posedge en);
        cycles(8);
        switch_off;
        if (releases != 0)
            fail("clamp fell in a pulse cut short waiting for the high");

        set_enable(1'b1);
        @(posedge bias_ok);
        cycles(3);
        if (!clamp)
            fail("setup: clamp already low while settling");
        switch_off;
        if (releases != 0)
            fail("clamp fell in a pulse cut short while settling");

        set_enable(1'b1);
        wait_release(60);
        switch_off;
        expect_releases(1);
        end_case;
    endtask

    task case_back_to_back;
        start_case("back_to_back");
        model_defaults;
        set_enable(1'b1);
        wait_release(60);

        set_enable(1'b0);
        set_enable(1'b1);
        wait_release(60);

        set_enable(1'b0);
        cycles(2);
        set_enable(1'b1);
        wait_release(60);

        set_enable(1'b0);
        set_enable(1'b1);
        cycles(5);
        set_enable(1'b0);
        set_enable(1'b1);
        wait_release(60);

        switch_off;
        expect_releases(4);
        end_case;
    endtask

    // RUN
    initial begin
        #(PERIOD * 3);
        if (en || !clamp)
            fail($sformatf("start: en %b and clamp %b with enable low", en, clamp));
        case_normal;
        case_fast;
        case_stale;
        case_stale_recent;
        case_never;
        case_abort;
        case_back_to_back;
        if (failures == 0) begin
            $display("sequencer_tb: %0d of %0d cases passed", cases, cases);
            $finish(0);
        end
        $fatal(1, "sequencer_tb: %0d of %0d cases failed, %0d failures in all", failed_cases, cases, failures);
    end

    initial begin
        #(PERIOD * 20000);
        $display("FAIL %s: timed out", name);
        $fatal(1, "sequencer_tb: timed out");
    end

endmodule
