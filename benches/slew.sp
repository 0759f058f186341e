Slew rate of opamp as a unity-gain follower, rising and falling

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
Ven en 0 {vdd}
Vclamp clamp 0 0

* FOLLOWER
* cload is set in benches/conditions.sp, which signoff includes in every run.
Xdut vdd 0 inp out out en clamp bias_ok opamp
Cload out 0 {cload}

* INPUT STEPS
Vin inp 0 pwl(0 0.5 0.5u 0.5 0.501u 1.5 2.5u 1.5 2.501u 0.5)

.control
set num_threads=1

* MEASURE
* ngspice takes steps of a few ns on its own through each edge, and the rates are read
* between points, so a 10 ns limit reads them within 0.11 % of a 1 ns limit in a fifth of the time
* (doc/opamp.rst, Bench run times).
tran 10n 4.5u

let bottom = 0.5
let top = 1.5
let low = bottom + 0.2*(top - bottom)
let high = bottom + 0.8*(top - bottom)
let output = v(out)
let points = length(time)

* RISING EDGE
let rise_low = -1
let rise_high = -1
let index = 0
while index < points - 1
  if rise_low < 0
    if output[index] < low & output[index + 1] >= low
      let rise_low = time[index] + (low - output[index])*(time[index + 1] - time[index])/(output[index + 1] - output[index])
    end
  else
    if output[index] < high & output[index + 1] >= high
      let rise_high = time[index] + (high - output[index])*(time[index + 1] - time[index])/(output[index + 1] - output[index])
      break
    end
  end
  let index = index + 1
end

* FALLING EDGE
let fall_high = -1
let fall_low = -1
let index = 0
while index < points - 1
  if fall_high < 0
    if output[index] > high & output[index + 1] <= high
      let fall_high = time[index] + (high - output[index])*(time[index + 1] - time[index])/(output[index + 1] - output[index])
    end
  else
    if output[index] > low & output[index + 1] <= low
      let fall_low = time[index] + (low - output[index])*(time[index + 1] - time[index])/(output[index + 1] - output[index])
      break
    end
  end
  let index = index + 1
end

let sr_rise_vus = -1
if rise_high > 0
  let sr_rise_vus = (high - low)/(rise_high - rise_low)/1e6
else
  echo "slew: output never rose from $&low V to $&high V, so sr_rise_vus is set to -1"
end
let sr_fall_vus = -1
if fall_low > 0
  let sr_fall_vus = (high - low)/(fall_low - fall_high)/1e6
else
  echo "slew: output never fell from $&high V to $&low V, so sr_fall_vus is set to -1"
end

print sr_rise_vus
print sr_fall_vus
* END MEASURE
.endc

.end
