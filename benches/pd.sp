Power-down supply current of opamp with its output clamped

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
Ven en 0 0
Vclamp clamp 0 {vdd}

* AMPLIFIER
* cload is set in benches/conditions.sp, which signoff includes in every run.
Xdut vdd 0 in in out en clamp bias_ok opamp
Cload out 0 {cload}

* INPUTS
Vin in 0 dc {vdd/2}

.control
set num_threads=1

* MEASURE
op

* A source delivers negative current in ngspice, so the sign is turned.
let drawn = -i(vdd)*1e9
let ipd_na = 1e6
if drawn > 0
  let ipd_na = drawn
else
  echo "pd: the supply carries $&drawn nA, not a current into the amplifier, so ipd_na is set to 1e6"
end

print ipd_na
* END MEASURE
.endc

.end
