Thru from a 50 ohm source into a noiseless 50 ohm load at 85 C
V1 src 0 dc 0 ac 1
Rs src out 50
Rl out 0 50 noisy=0
.temp 85

.control
set num_threads=1
noise v(out) v1 lin 3 2.4e9 2.5e9
set filetype=ascii
write noise_thru.raw noise1.all noise2.all
set filetype=binary
write noise_thru_binary.raw noise1.all noise2.all
.endc
.end
