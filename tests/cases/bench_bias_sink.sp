* STAND-IN FOR M8 AND A REFERENCE THAT SINKS A KNOWN CURRENT AND DRAWS ITS OWN
Vdd vdd 0 dc {level}
Vdiode vdd ibias dc 0.9
Isink ibias 0 dc {sink}
Iown vdd 0 dc {own}
