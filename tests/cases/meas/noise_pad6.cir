6 dB resistive pi pad in a 50 ohm system at 85 C
.param att=6
.param k={pow(10, att/20)}
.param rshunt={50*(k+1)/(k-1)}
.param rseries={50*(k*k-1)/(2*k)}
V1 src 0 dc 0 ac 1
Rs src in 50
R1 in 0 {rshunt}
R2 in out {rseries}
R3 out 0 {rshunt}
Rl out 0 50 noisy=0
.temp 85

.control
set num_threads=1
set filetype=binary
noise v(out) v1 lin 3 2.4e9 2.5e9
setplot noise1
write noise_pad6.raw
.endc
.end
