* wrdata format check, RC low-pass with its corner at 1 MHz
v1 in 0 dc 0.25 sin(0.25 1 1meg) ac 1
r1 in out 1k
c1 out 0 159.1549p
.control
set wr_singlescale
set wr_vecnames
tran 2n 4u 0 2n
wrdata rc_tran.txt v(in) v(out) i(v1)
ac dec 10 100k 10meg
wrdata rc_ac.txt v(in) v(out) i(v1)
.endc
.end
