Single tone into a divider, and two tones into a cubic stage
* The divider halves a 1 GHz sine of 0.4 V peak.
* The cubic stage is v - 4/3 v^3, whose input IP3 lies at 1 V peak per tone.
V1 sine 0 sin(0 0.4 1e9)
R1 sine half 50
R2 half 0 50

V2 tone_a 0 sin(0 0.1 1e9)
V3 pair tone_a sin(0 0.1 1.1e9)
* In a B source of this ngspice, v**3 and pow(v,3) of a negative v come out positive,
* so the cube is written as a product.
B1 cubic 0 v = v(pair) - 4/3*v(pair)*v(pair)*v(pair)
R3 cubic 0 50

.control
set num_threads=1
set filetype=binary
tran 5p 20n 0 5p
write tones.raw
.endc
.end
