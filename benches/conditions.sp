* BIAS
* Until the reference is placed, its ss_cold current is drawn at every corner.
.param ibias = 2.5u

* LOAD
.param cload = 10p
