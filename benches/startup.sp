Start-up of opamp from a supply ramp to bias_ok, over 1 us and over 1 ms

.param ramp = 1u

* SUPPLY
Vdd vdd 0 pwl(0 0 {ramp} {vdd})

* CONTROLS
* en is tied to vdd at the instance, so the amplifier is enabled as the supply comes up.
Vclamp clamp 0 0

* FOLLOWER
* cload is set in benches/conditions.sp, which signoff includes in every run.
Xdut vdd 0 inp out out vdd clamp bias_ok opamp
Cload out 0 {cload}

* INPUT
Vin inp 0 pwl(0 0 {ramp} {vdd/2})

* NUMERICS
* reltol and abstol are ten times below their defaults, beside the chgtol of signoff/opamp.toml.
* The slow ramp stopped with "Timestep too small" while the reference came on, where the supply
* current rises from nA to uA: with the defaults on one extraction near VDD = 0.7 V at tt, and
* with abstol alone lowered on another near 0.83 V at ss_cold. With reltol and abstol lowered,
* the fast ramp still stopped near 0.5 us on a piece of vss on three of ten extractions of one
* layout, and on none of them with chgtol added (doc/enable.rst, Start-up).
.options reltol=1e-4 abstol=1e-13

.control
set num_threads=1

* MEASURE
* bias_ok counts as high once it lies above half the supply, and only while the
* supply is at least 1.8 V, about the sum of the NMOS and PMOS thresholds at ss_cold,
* below which no inverter holds a logic level. A bias_ok that is already high then
* reads the time at which the supply reached 1.8 V, interpolated between points.
* FAST RAMP
* ngspice takes steps of a few ns on its own while the supply ramps and the reference starts.
* The 200 ns limit only bounds them over the flat rest of the run.
tran 10n 20u 0 200n
let supply = v(vdd)
let level = v(bias_ok) - supply/2
let points = length(time)
let rise = -1
let valid = 0
let index = 1
while index < points
  if supply[index] >= 1.8
    if level[index] > 0
      if valid = 1
        let rise = time[index - 1] - level[index - 1]*(time[index] - time[index - 1])/(level[index] - level[index - 1])
      else
        let rise = time[index - 1] + (1.8 - supply[index - 1])*(time[index] - time[index - 1])/(supply[index] - supply[index - 1])
      end
      break
    end
    let valid = 1
  end
  let index = index + 1
end
let startup_fast_us = 1e6
if rise > 0
  let startup_fast_us = rise*1e6
else
  echo "startup: bias_ok never rose above half the supply within 20 us of a 1 us ramp, so startup_fast_us is set to 1e6"
end
print startup_fast_us

* SLOW RAMP
* The row's limit of 1002 us lies 2 us past the end of the ramp, so steps of up to 2 us are fine enough.
alterparam ramp = 1m
reset
tran 1u 1.02m 0 2u
let supply = v(vdd)
let level = v(bias_ok) - supply/2
let points = length(time)
let rise = -1
let valid = 0
let index = 1
while index < points
  if supply[index] >= 1.8
    if level[index] > 0
      if valid = 1
        let rise = time[index - 1] - level[index - 1]*(time[index] - time[index - 1])/(level[index] - level[index - 1])
      else
        let rise = time[index - 1] + (1.8 - supply[index - 1])*(time[index] - time[index - 1])/(supply[index] - supply[index - 1])
      end
      break
    end
    let valid = 1
  end
  let index = index + 1
end
let startup_slow_us = 1e6
if rise > 0
  let startup_slow_us = rise*1e6
else
  echo "startup: bias_ok never rose above half the supply within 1.02 ms of a 1 ms ramp, so startup_slow_us is set to 1e6"
end
print startup_slow_us
* END MEASURE
.endc

.end
