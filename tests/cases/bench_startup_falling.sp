* SUPPLY RAMP AND A BIAS_OK THAT ONLY FALLS
Vdd vdd 0 pwl(0 0 {ramp} {level})
Vok bias_ok 0 pwl(0 {level} {ramp + delay} {level} {ramp + delay + 10n} 0)
