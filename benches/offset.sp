Input offset of opamp as a unity-gain follower at VDD/2

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS
* ibias and cload are set in benches/conditions.sp, which signoff includes in every run.
Ibias ibias 0 {ibias}

* FOLLOWER
Xdut vdd 0 inp out out ibias opamp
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
