rc step through 1k and 1p, written with wrdata
V1 in 0 PWL(0 0 1n 0 1.05n 1.2)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 5n
wrdata rc_step.txt v(in) v(out)
.endc
.end
