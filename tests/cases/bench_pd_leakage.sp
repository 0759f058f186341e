* SUPPLY WITH A LEAKAGE PATH AND A CURRENT FED BACK INTO IT
Vdd vdd 0 dc {level}
Rleak vdd 0 {level/leakage}
Iback 0 vdd dc {back}
