* SUPPLY WITHOUT RIPPLE
Vdd vdd 0 dc {level}
Rtop vdd out 1k
Rbottom out 0 1k
