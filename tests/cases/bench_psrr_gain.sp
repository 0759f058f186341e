* SUPPLY RIPPLE AMPLIFIED AT THE OUTPUT
Vdd vdd 0 dc 3.3 ac 1
Eout out 0 vdd 0 {gain}
Rload out 0 1k
