50 ohm source with a 50 ohm series resistor, run at 27 C and at 85 C
* The series resistor adds (R2/Rs)(T/T0) to the noise factor.
V1 src 0 dc 0 ac 1
Rs src mid 50
R2 mid out 50
Rl out 0 50 noisy=0

.control
set num_threads=1
set filetype=binary
option temp=27
noise v(out) v1 lin 3 2.4e9 2.5e9
setplot noise1
write noise_pair_27.raw
option temp=85
noise v(out) v1 lin 3 2.4e9 2.5e9
setplot noise3
write noise_pair_85.raw
.endc
.end
