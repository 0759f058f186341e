* SUPPLY AND INPUT
Vdd vdd 0 {level}
Vin inp 0 {level/2}

* TWO ENABLE PULSES
Venable enable 0 pwl(0 0 1u 0 1.001u {level} 9u {level} 9.001u 0 20u 0 20.001u {level})

* BIAS_OK RISES ready AFTER THE FIRST RISE AND LIES AT rest UNTIL 1 US AFTER THE SECOND
Vok bias_ok 0 pwl(0 0 {1.001u + ready} 0 {1.002u + ready} {level} 9u {level} 9.001u {rest} 21u {rest} 21.001u {level})

* CLAMP RELEASED 1.5 US AFTER EACH RISE, SET AGAIN 100 NS AFTER THE FALL
Vclamp clamp 0 pwl(0 {level} 2.501u {level} 2.502u 0 9.1u 0 9.101u {level} 21.501u {level} 21.502u 0)

* OUT RAMPS TO VDD/2 OVER 1 US AFTER EACH RELEASE
Vout out 0 pwl(0 0 2.502u 0 3.502u {level/2} 9.1u {level/2} 9.101u 0 21.502u 0 22.502u {level/2})
