* Lumped inductor, Q of 10 at 2.44 GHz held as a fixed series resistance
.subckt ind a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends ind
