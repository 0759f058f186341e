Input offset of opamp as a unity-gain follower at VDD/2

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
Ven en 0 {vdd}
Vclamp clamp 0 0

* FOLLOWER
* cload is set in benches/conditions.sp, which signoff includes in every run.
Xdut vdd 0 inp out out en clamp bias_ok opamp
Cload out 0 {cload}

* INPUT
Vin inp 0 dc {vdd/2}

.control
set num_threads=1

* MEASURE
op

let vos_mv = (v(out) - v(inp))*1000

print vos_mv
* END MEASURE
.endc

.end
