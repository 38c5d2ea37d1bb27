Two-port of 20 dB gain with a 100 ohm input, and a one-port R-L load
* Ports 1 and 2 form the gain block. S21 = 15 * 100/150 = 10 and S11 = 1/3.
* Port 3 sees 100 ohm in series with 50 ohm of reactance at 2.5 GHz.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
Rin in 0 100
Egain drive 0 in 0 15
Rout drive out 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50

V3 load 0 dc 0 ac 0 portnum 3 z0 50
Rload load mid 100
Lload mid 0 3.183098861837907e-9

.control
set num_threads=1
sp lin 11 2.3e9 2.5e9
set filetype=binary
write sparam_binary.raw
set filetype=ascii
write sparam_ascii.raw
.endc
.end
