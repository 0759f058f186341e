* SUPPLY AND INPUT
Vdd vdd 0 {level}
Vin inp 0 {level/2}

* TWO ENABLE PULSES, BIAS_OK 1 US AFTER EACH RISE
Venable enable 0 pwl(0 0 1u 0 1.001u {level} 9u {level} 9.001u 0 20u 0 20.001u {level})
Vok bias_ok 0 pwl(0 0 2u 0 2.001u {level} 9u {level} 9.001u 0 21u 0 21.001u {level})

* CLAMP RELEASED 1.5 US AFTER EACH RISE, SET AGAIN 100 NS AFTER THE FALL
Vclamp clamp 0 pwl(0 {level} 2.501u {level} 2.502u 0 9.1u 0 9.101u {level} 21.501u {level} 21.502u 0)

* OUT STOPS AT peak IN THE FIRST PULSE AND REACHES VDD/2 IN THE SECOND
Vout out 0 pwl(0 0 2.502u 0 3.502u {peak} 9.1u {peak} 9.101u 0 21.502u 0 22.502u {level/2})
