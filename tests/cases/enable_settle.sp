* SUPPLY AND INPUT
Vdd vdd 0 {level}
Vin inp 0 {level/2}

* TWO ENABLE PULSES, BIAS_OK 1 US AFTER EACH RISE
Venable enable 0 pwl(0 0 1u 0 1.001u {level} 9u {level} 9.001u 0 20u 0 20.001u {level})
Vok bias_ok 0 pwl(0 0 2u 0 2.001u {level} 9u {level} 9.001u 0 21u 0 21.001u {level})

* CLAMP RELEASED A FIXED DELAY AFTER EACH RISE, SET AGAIN 100 NS AFTER THE FALL
Vclamp clamp 0 pwl(0 {level} {1.001u + first} {level} {1.002u + first} 0 9.1u 0 9.101u {level}
+ {20.001u + second} {level} {20.002u + second} 0)

* OUT RAMPS FROM VSS TO VDD/2 PLUS AN OFFSET AFTER EACH RELEASE
Vout out 0 pwl(0 0 {1.002u + first} 0 {1.002u + first + ramp} {level/2 + offset} 9.1u {level/2 + offset} 9.101u 0
+ {20.002u + second} 0 {20.002u + second + ramp} {level/2 + offset})
