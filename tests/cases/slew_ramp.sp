* RAMPS
Vout out 0 pwl(0 {start} {first} {start} {first + abs(finish - start)/slope} {finish}
+ {second} {finish} {second + abs(finish - start)/slope} {start})
Rload out 0 1k
