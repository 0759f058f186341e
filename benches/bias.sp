Current that the reference opamp_bias delivers to the diode M8 of the amplifier

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
Ven en 0 {vdd}

* REFERENCE
Xdut vdd 0 en ibias bias_ok opamp_bias

* LOAD
* The source holds ibias near the gate voltage of M8 at its current, so the reference sees
* the same drain voltage as in the amplifier and the current is read on the source itself.
Vdiode vdd ibias dc 0.9

.control
set num_threads=1

* MEASURE
op

let delivered = i(vdiode)*1e6
let idel_ua = -1
if delivered > 0
  let idel_ua = delivered
else
  echo "bias: the reference sinks $&delivered uA from ibias, no current for M8, so idel_ua is set to -1"
end

* The reference's own branches, detector and start-up. The supply also feeds Vdiode, so the
* delivered current is taken off.
let own = -i(vdd)*1e6 - i(vdiode)*1e6
let iref_ua = 1e6
if own > 0
  let iref_ua = own
else
  echo "bias: the supply carries $&own uA, not a current into the reference, so iref_ua is set to 1e6"
end

print idel_ua
print iref_ua
* END MEASURE
.endc

.end
