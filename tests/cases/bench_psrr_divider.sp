* SUPPLY RIPPLE THROUGH A DIVIDER
Vdd vdd 0 dc 3.3 ac 1
Rtop vdd out {1k*(1/transfer - 1)}
Rbottom out 0 1k
