rc step written without wr_singlescale, one time column per vector
V1 in 0 PWL(0 0 1n 0 1.05n 1.2)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_vecnames
tran 1n 2n
wrdata rc_step_scales.txt v(in) v(out)
.endc
.end
