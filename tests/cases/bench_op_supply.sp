* SUPPLY WITH A RESISTIVE LOAD AND A CURRENT FED BACK INTO IT
Vdd vdd 0 dc {level}
Rload vdd 0 {level/load}
Iback 0 vdd dc {back}
