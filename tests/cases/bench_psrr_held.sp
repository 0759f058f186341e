* OUTPUT HELD BY A SOURCE
Vdd vdd 0 dc 3.3 ac 1
Rload vdd out 1k
Vout out 0 dc {level}
