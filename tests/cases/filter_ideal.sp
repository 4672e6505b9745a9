Filter fit test input: writes filter_ideal.txt
* Generates tests/cases/filter_ideal.txt when run here with ngspice -b filter_ideal.sp.
* Ideal R, C1 and C2 of 18 kohm, 28 pF and 3.1 pF, read as the model bench reads sigtide_loop_filter.
vdrive drive 0 dc 0.8 ac 1
vsense drive vctrl 0
r1 vctrl c1_top 18k
c1 c1_top 0 28p
c2 vctrl 0 3.1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 20 10k 100meg
let z = v(vctrl) / i(vsense)
let z_real = real(z)
let z_imag = imag(z)
wrdata filter_ideal.txt z_real z_imag
.endc
.end
