* FOLLOWER WITH A FINITE GAIN AND AN INPUT OFFSET
Vin inp 0 dc {level}
Voffset shifted inp dc {offset}
Eamplifier out 0 shifted out {gain}
Rload out 0 1k
