Short-circuit noise current of 1 kohm between two held nodes
* budget_noise.txt was written by this deck: ngspice -b budget_noise.sp in tests/cases, with the
* project's .spiceinit. The density is sqrt(4kT/R) = 4.07 pA/rtHz at 27 C.
vp p 0 dc 0.5 ac 1
vn n 0 dc 0.3
r1 p n 1k
hp out_p 0 vp 0.5
hn out_n 0 vn 0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(out_p,out_n) vp dec 2 1k 1meg
setplot previous
wrdata budget_noise.txt onoise_spectrum
.endc
.end
