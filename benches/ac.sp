Open-loop gain, unity-gain bandwidth and phase margin of opamp

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
Ven en 0 {vdd}
Vclamp clamp 0 0

* AMPLIFIER
* cload is set in benches/conditions.sp, which signoff includes in every run.
Xdut vdd 0 inp inn out en clamp bias_ok opamp
Cload out 0 {cload}

* DC FEEDBACK
* The loop closes near 2e-6 Hz, so the amplifier is open over the whole sweep.
Rfeedback out inn 1G
Cfeedback inn 0 1

* INPUT
Vin inp 0 dc {vdd/2} ac 1

.control
set num_threads=1

* MEASURE
* 20 points a decade read the crossing within 0.11 % of 100 points a decade, wherever
* it falls between two points (doc/opamp.rst, Bench run times).
ac dec 20 1 1G

let loop = v(out)/(v(inp) - v(inn))
let magnitude = db(loop)
let phase = cph(loop)*180/pi
let decade = log10(real(frequency))
let points = length(frequency)
let gain_db = magnitude[0]
let start_phase = phase[0]

let falling = 0
let rising = 0
let crossing = -1
let index = 0
while index < points - 1
  if magnitude[index] >= 0 & magnitude[index + 1] < 0
    let falling = falling + 1
    let crossing = index
  end
  if magnitude[index] < 0 & magnitude[index + 1] >= 0
    let rising = rising + 1
  end
  let index = index + 1
end

let gbw_mhz = -1
let pm_deg = 0
if abs(start_phase) > 5
  echo "ac: phase at 1 Hz is $&start_phase deg, not near 0, so gbw_mhz is set to -1 and pm_deg to 0"
else
  if falling ne 1 | rising ne 0
    echo "ac: gain crosses 0 dB $&falling times falling and $&rising times rising, so gbw_mhz is set to -1 and pm_deg to 0"
  else
    let below = crossing + 1
    let fraction = magnitude[crossing]/(magnitude[crossing] - magnitude[below])
    let crossing_decade = decade[crossing] + fraction*(decade[below] - decade[crossing])
    let gbw_mhz = exp(crossing_decade*ln(10))/1e6
    let pm_deg = 180 + phase[crossing] + fraction*(phase[below] - phase[crossing])
  end
end

print gain_db
print gbw_mhz
print pm_deg
* END MEASURE
.endc

.end
