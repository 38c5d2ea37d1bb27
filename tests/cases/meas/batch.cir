RC low-pass for a batch-mode rawfile
* Run as "ngspice -b -r file", with num_threads set in a .spiceinit beside the run.
V1 in 0 pulse(0 1 0 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.tran 10p 4n
.end
