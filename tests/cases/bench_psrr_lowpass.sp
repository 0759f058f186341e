* SUPPLY RIPPLE THROUGH A LOW-PASS
.param twopi=6.283185307179586
Vdd vdd 0 dc 3.3 ac 1
Rseries vdd out 1k
Cshunt out 0 {1/(twopi*pole*1k)}
