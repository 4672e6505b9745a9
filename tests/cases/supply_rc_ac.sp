Supply bench ac reader test input: writes supply_rc_ac.txt
* Generates tests/cases/supply_rc_ac.txt when run here with ngspice -b supply_rc_ac.sp.
* The corner of the low-pass is 1/(2 pi 1k 159.155n), 1 kHz.
vsrc a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 159.155n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 5 100 10k
wrdata supply_rc_ac.txt v(a) v(b)
.endc
.end
