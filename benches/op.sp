Supply current of opamp as a unity-gain follower at VDD/2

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

* A source delivers negative current in ngspice, so the sign is turned.
let drawn = -i(vdd)*1e6
let idd_ua = 1e6
if drawn > 0
  let idd_ua = drawn
else
  echo "op: the supply carries $&drawn uA, not a current into the amplifier, so idd_ua is set to 1e6"
end

print idd_ua
* END MEASURE
.endc

.end
