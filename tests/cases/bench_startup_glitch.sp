* SUPPLY RAMP AND A BIAS_OK THAT PULSES HIGH DURING THE RAMP BEFORE ITS EDGE
Vdd vdd 0 pwl(0 0 {ramp} {level})
Vok bias_ok 0 pwl(0 0 {glitch} 0 {glitch + 10n} {level} {glitch + 20n} {level} {glitch + 30n} 0
+ {ramp + delay} 0 {ramp + delay + 10n} {level})
