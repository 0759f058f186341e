* LOAD
.param cload = 10p
