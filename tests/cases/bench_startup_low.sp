* SUPPLY RAMP AND A BIAS_OK THAT STOPS BELOW HALF THE SUPPLY
Vdd vdd 0 pwl(0 0 {ramp} {level})
Vok bias_ok 0 pwl(0 0 {ramp} {0.45*level})
