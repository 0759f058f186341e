* THREE-POLE LOOP
.param twopi=6.283185307179586
Vin inp 0 dc 0 ac 1
Gfirst 0 first inp inn {polarity*1m}
Rfirst first 0 {gain*1k}
Cfirst first 0 {1/(twopi*pole1*gain*1k)}
Gsecond 0 second first 0 1m
Rsecond second 0 1k
Csecond second 0 {1/(twopi*pole2*1k)}
Gthird 0 out second 0 1m
Rthird out 0 1k
Cthird out 0 {1/(twopi*pole3*1k)}

* DC FEEDBACK
Rfeedback out inn 1G
Cfeedback inn 0 1
