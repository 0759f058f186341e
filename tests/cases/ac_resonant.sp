* LOOP WITH A RESONANT PEAK PAST ITS CROSSING
.param twopi=6.283185307179586
.param inductance={1/((twopi*resonance)**2*1n)}
Vin inp 0 dc 0 ac 1
Gfirst 0 first inp inn 1m
Rfirst first 0 {gain*1k}
Cfirst first 0 {1/(twopi*pole1*gain*1k)}
Esecond second 0 first 0 1
Rseries second middle {sqrt(inductance/1n)/quality}
Lseries middle out {inductance}
Cshunt out 0 1n

* DC FEEDBACK
Rfeedback out inn 1G
Cfeedback inn 0 1
