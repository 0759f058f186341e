* SUPPLY RAMP AND A BIAS_OK EDGE A FIXED DELAY AFTER ITS END
Vdd vdd 0 pwl(0 0 {ramp} {level})
Vok bias_ok 0 pwl(0 0 {ramp + delay} 0 {ramp + delay + 10n} {level})
