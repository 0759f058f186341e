Enable to settled output of opamp as a follower at VDD/2, under its sequencer

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK AND ENABLE
* The clock is digital. A pulse source with 1 ns edges forced short steps at every edge
* and made the run three times as long. The clock rises 50 ns after each enable edge,
* so the two never meet.
Vtune tune 0 1
.model ticker d_osc(cntl_array=[0 2] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
Aclock tune clk ticker
Venable enable 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0
+ 10u 0 10.001u {vdd} 18u {vdd} 18.001u 0
+ 28u 0 28.001u {vdd} 36u {vdd} 36.001u 0
+ 86u 0 86.001u {vdd})

* SEQUENCER
* make builds the library from rtl/sequencer.v, and signoff replaces $ROOT with the project's root.
.model sampler adc_bridge(in_low={vdd/2} in_high={vdd/2})
* en and clamp move in 10 ns. With 1 ns edges the copy without start-up stopped with
* "Timestep too small" when en fell at ff_hot, with ibias left above the supply by the dead
* reference (doc/opamp_bias.rst, Redesign over the range).
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
.model sequencer d_cosim simulation="$ROOT/build/sequencer/sequencer.so"
Asample [enable bias_ok] [enable_d bias_ok_d] sampler
Asequencer [clk enable_d bias_ok_d] [en_d clamp_d] sequencer
Adrive [en_d clamp_d] [en clamp] driver

* FOLLOWER
* cload is set in benches/conditions.sp, which signoff includes in every run.
Xdut vdd 0 inp out out en clamp bias_ok opamp
Cload out 0 {cload}

* INPUT
Vin inp 0 dc {vdd/2}

.control
set num_threads=1

* MEASURE
* ngspice takes steps of a few ns on its own wherever the block switches or settles, with the
* chgtol of signoff/opamp.toml and with trtol at 1, as it sets it for XSPICE devices. The limit of
* 200 ns only bounds the steps while the block is off or settled, and reads the settling time
* within 1 ns of a 50 ns limit (doc/opamp.rst, Bench run times).
tran 50n 96u 0 200n
let half = v(vdd)[0]/2
let band = 1e-3*half
let output = v(out)
let input = v(inp)
let points = length(time)
let last = points - 1
let before_last = points - 2
let place = vector(points)
let stamp = time[1,$&last]
let settle_us = 0

* END OF THE RUN
* A transient that stopped early leaves a partial waveform, which must not read as settled.
let run_end_us = time[last]*1e6
if run_end_us < 95.9
  echo "enable: the transient ended at $&run_end_us us, before 96 us, so settle_us is set to 1000"
  let settle_us = 1000
end

* ENABLE EDGES
let enable_high = v(enable) gt half
let enable_rising = enable_high[1,$&last]*(1 - enable_high[0,$&before_last])
let enable_falling = enable_high[0,$&before_last]*(1 - enable_high[1,$&last])
let final_start = vecmax(stamp*enable_rising)
let final_stop = vecmin(stamp + (1 - enable_falling*(stamp gt final_start)))
if final_stop >= 1
  let final_stop = time[last]
end

* CLAMP HOLD
* The run's start counts as a clamp rise, since the clamp's level before it is not known.
let clamp_high = v(clamp) gt half
let clamp_rising = clamp_high[1,$&last]*(1 - clamp_high[0,$&before_last])
let guard = clamp_high*(time ge 200n)
let clamp_rise = 0
while clamp_rise < 1
  let clamp_rise = vecmin(stamp + (1 - clamp_rising*(stamp gt clamp_rise)))
  let guard = guard*(1 - (time ge clamp_rise)*(time lt (clamp_rise + 200n)))
end
let held_peak = vecmax(output*guard)
if held_peak > 0.1
  let held_at_us = vecmax(time*guard*(output gt 0.1))*1e6
  echo "enable: v(out) reached $&held_peak V while clamp was high, last at $&held_at_us us, so settle_us is set to 1000"
  let settle_us = 1000
end

* OFFSET
* The expected value is v(inp) plus the offset read over the last 0.5 us of the final pulse.
let difference = output - input
let span = stamp - time[0,$&before_last]
let segment = (difference[1,$&last] + difference[0,$&before_last])/2
let window = span*(stamp gt (final_stop - 0.5u))*(stamp le final_stop)
let offset = mean(segment*window)/mean(window)
let offset_mv = offset*1e3
echo "enable: out - inp averages $&offset_mv mV over the last 0.5 us of the final pulse"
let final_peak = vecmax(output*(time ge final_start)*(time le final_stop))
let judged = 1
if final_start <= 0
  echo "enable: enable never rose, so settle_us is set to 1000"
  let settle_us = 1000
  let judged = 0
end
if final_peak < half/2
  let judged = 0
end
if judged = 1
  if abs(offset) > 0.05
    echo "enable: out - inp is more than 50 mV from 0 at the end of the final pulse, so settle_us is set to 1000"
    let settle_us = 1000
    let judged = 0
  end
end

* PULSES
let distance = abs(difference - offset)
let number = 0
let pulse_start = 0
while pulse_start < final_start
  let number = number + 1
  let pulse_start = vecmin(stamp + (1 - enable_rising*(stamp gt pulse_start)))
  let pulse_stop = vecmin(stamp + (1 - enable_falling*(stamp gt pulse_start)))
  if pulse_stop >= 1
    let pulse_stop = time[last]
  end
  let on_us = (pulse_stop - pulse_start)*1e6
  let inside = (time ge pulse_start)*(time lt pulse_stop)
  let figure = 0

  * ORDER OF BIAS_OK AND CLAMP
  let ok_low = vecmin(time + (1 - inside*(v(bias_ok) lt half)))
  let ok_rise = vecmin(time + (1 - inside*(time gt ok_low)*(v(bias_ok) gt half)))
  let release = vecmin(time + (1 - inside*(1 - clamp_high)))
  let peak = vecmax(output*inside)
  if peak < half/2
    echo "enable: pulse $&number never took out above VDD/4 (peak $&peak V), so it counts its on-time of $&on_us us"
    let figure = on_us
  else
    if release < ok_rise
      let release_us = release*1e6
      echo "enable: clamp fell at $&release_us us in pulse $&number, before bias_ok rose, so it counts its on-time of $&on_us us"
      let figure = on_us
    end
  end

  * LAST ENTRY INTO THE BAND
  if judged = 1
    if figure = 0
      let outside = place*inside*(distance gt band)
      let leave = vecmax(outside)
      let final_point = vecmax(place*inside)
      if leave = 0
        echo "enable: out was already in the band when pulse $&number began, so it counts its on-time of $&on_us us"
        let figure = on_us
      else
        if leave = final_point
          echo "enable: out was outside the band at the end of pulse $&number, so it counts its on-time of $&on_us us"
          let figure = on_us
        else
          let beyond = leave + 1
          let entry = time[leave] + (distance[leave] - band)*(time[beyond] - time[leave])/(distance[leave] - distance[beyond])
          let figure = (entry - pulse_start)*1e6
          echo "enable: pulse $&number settled $&figure us after enable rose"
        end
      end
    end
  end
  if figure > settle_us
    let settle_us = figure
  end
end
print settle_us
* END MEASURE
.endc

.end
