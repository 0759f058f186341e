* DEAD OUTPUT
Vout out 0 dc {level}
Rload out 0 1k
