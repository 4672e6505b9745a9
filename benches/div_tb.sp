Sigtide divider path testbench: buffer, MMD and retimer from a tank-like drive

.include build/corners/tt.spice
.include circuits/sigtide_div_buffer.spice
.include circuits/sigtide_div_cell_tspc.spice
.include circuits/sigtide_div_cell.spice
.include circuits/sigtide_mmd.spice
.include circuits/sigtide_div_retime.spice

.param fvco=2.8g
.param vreg_level=1.45
.csparam tvco={1/fvco}
.csparam vhigh={vdd}

* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vvreg vreg_src 0 {vreg_level}
rvreg vreg_src vreg 0.5
vpfd pfd_src 0 {vreg_level} $ PFD load flop on its own source so vreg current is the retimer alone
rpfd pfd_src vreg_pfd 0.5
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 0.5

* TANK DRIVE
vtankp tankp 0 sin(0.7 0.6 {fvco} 0 0 0)
vtankn tankn 0 sin(0.7 0.6 {fvco} 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100

* DIVIDER PATH
xbuf avdd 0 inp inn clk sigtide_div_buffer
xmmd avdd 0 clk p0 p1 p2 p3 d sigtide_mmd
xret vreg 0 inp inn d q sigtide_div_retime
cw_d d 0 10f

* LOADS ON Q
cw_q q 0 10f
xpfd q vreg_pfd vreg_pfd 0 0 vreg_pfd vreg_pfd pfd_q sky130_fd_sc_hd__dfrtp_1
xlogbuf q 0 0 dvdd dvdd div_clk_tree sky130_fd_sc_hd__buf_2
cw_tree div_clk_tree 0 20f

* RATIO SOURCE
* A 3-bit counter on the divided clock gives ratios 24 to 31 in turn, so every
* period must be one more than the last except after 31. The RC delays place
* the p changes 1 to 3 ns after the q edge, as the divider control does. The kit's
* delay cells are avoided because one of their hvt bins fails parameter checks at ss.
xcnt0 div_clk_tree b0n 0 0 dvdd dvdd b0 sky130_fd_sc_hd__dfxtp_1
xcnt1 div_clk_tree b1n 0 0 dvdd dvdd b1 sky130_fd_sc_hd__dfxtp_1
xcnt2 div_clk_tree b2n 0 0 dvdd dvdd b2 sky130_fd_sc_hd__dfxtp_1
xinv0 b0 0 0 dvdd dvdd b0n sky130_fd_sc_hd__inv_1
xxor1 b1 b0 0 0 dvdd dvdd b1n sky130_fd_sc_hd__xor2_1
xand1 b1 b0 0 0 dvdd dvdd c1 sky130_fd_sc_hd__and2_1
xxor2 b2 c1 0 0 dvdd dvdd b2n sky130_fd_sc_hd__xor2_1
rdly0 b0 f0 10k
rdly1 b1 f1 10k
rdly2 b2 f2 10k
cdly0 f0 0 100f
cdly1 f1 0 100f
cdly2 f2 0 100f
xdly0 f0 0 0 dvdd dvdd e0 sky130_fd_sc_hd__buf_1
xdly1 f1 0 0 dvdd dvdd e1 sky130_fd_sc_hd__buf_1
xdly2 f2 0 0 dvdd dvdd e2 sky130_fd_sc_hd__buf_1

* P DRIVERS
* mode low selects the static levels s0 to s3, high selects the counter
vmode mode 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
xmux0 s0 e0 mode 0 0 dvdd dvdd m0 sky130_fd_sc_hd__mux2_1
xmux1 s1 e1 mode 0 0 dvdd dvdd m1 sky130_fd_sc_hd__mux2_1
xmux2 s2 e2 mode 0 0 dvdd dvdd m2 sky130_fd_sc_hd__mux2_1
xmux3 s3 dvdd mode 0 0 dvdd dvdd m3 sky130_fd_sc_hd__mux2_1
rp0 m0 p0 200
rp1 m1 p1 200
rp2 m2 p2 200
rp3 m3 p3 200

* START STATE
* Every buffer input is held at a rail and every dynamic node at the state that
* follows. With the clocks at mid-rail the TSPC nodes float, and at ss_cold
* neither gmin nor source stepping finds an operating point.
.ic v(xbuf.ap)=0 v(xbuf.an)=0 v(xret.ap)=0 v(xret.an)={vreg_level}
.ic v(xmmd.xcell1.q)=0 v(xmmd.xcell1.mb)={vdd}
.ic v(xmmd.clk3)=0 v(xmmd.xcell2.mb)={vdd}
.ic v(xmmd.clk4)=0 v(xmmd.xcell3.mb)={vdd}
.ic v(xmmd.nc4)=0 v(xmmd.xcell4.mb)={vdd}
.ic v(xret.qa)=0 v(q)=0 v(pfd_q)=0 v(b0)=0 v(b1)=0 v(b2)=0

.option method=trap
.tran 7p 36n

.control
set num_threads=1
option noinit
let vdiv = 0.725
let vlogic = vhigh/2

* STATIC RATIOS
foreach ratio 16 24 27 28 31
  let code = $ratio - 16
  let b = floor(code/8)
  alter vs3 dc = b*vhigh
  let code = code - 8*b
  let b = floor(code/4)
  alter vs2 dc = b*vhigh
  let code = code - 4*b
  let b = floor(code/2)
  alter vs1 dc = b*vhigh
  alter vs0 dc = (code - 2*b)*vhigh
  tran 7p 36n
  let tq1 = 0
  let tq2 = 0
  meas tran tq2 when v(q)=vdiv rise=LAST
  let tbefore = tq2 - 1n
  meas tran tq1 when v(q)=vdiv rise=LAST to=$&tbefore
  let period = (tq2 - tq1)/tvco
  echo "period_static_$ratio = $&period"
  if $ratio = 27
    meas tran iavdd avg i(vavdd) from=10n to=30n
    meas tran ivreg avg i(vvreg) from=10n to=30n
    let avdd_ma = -1000*iavdd
    let vreg_ma = -1000*ivreg
    echo "avdd_current_ma = $&avdd_ma"
    echo "vreg_current_ma = $&vreg_ma"
    * d edges at the sampling flop and the retimer clock edges around them
    meas tran tdf when v(xret.db)=vdiv fall=1 td=10n
    meas tran tdr when v(xret.db)=vdiv rise=1 td=tdf
    let tback = tdf - tvco
    meas tran tprev when v(xret.ck)=vdiv rise=1 td=tback
    meas tran tsmp when v(xret.ck)=vdiv rise=1 td=tdf
    meas tran tnext when v(xret.ck)=vdiv rise=1 td=tdr
    let setup_ps = 1e12*(tsmp - tdf)
    let hold_ps = 1e12*(tdr - tsmp)
    let clear_before_ps = 1e12*(tdf - tprev)
    let clear_after_ps = 1e12*(tnext - tdr)
    echo "d_setup_ps = $&setup_ps"
    echo "d_hold_ps = $&hold_ps"
    echo "d_clear_before_ps = $&clear_before_ps"
    echo "d_clear_after_ps = $&clear_after_ps"
    meas tran tqs when v(q)=vdiv rise=1 td=tsmp
    let q_delay_ps = 1e12*(tqs - tsmp)
    echo "clk_to_q_ps = $&q_delay_ps"
    meas tran qhigh max v(q) from=10n to=30n
    meas tran qlow min v(q) from=10n to=30n
    echo "q_high_v = $&qhigh"
    echo "q_low_v = $&qlow"
    * p is read at the first-cell clock edge that raises d
    meas tran tdup when v(d)=vlogic rise=1 td=10n
    let tread_from = tdup - tvco
    meas tran tread when v(clk)=vlogic rise=1 td=tread_from
    meas tran tqread when v(q)=vdiv rise=1 td=tdup
    let read_to_q_ns = 1e9*(tqread - tread)
    echo "p_read_to_q_ns = $&read_to_q_ns"
    meas tran tqf when v(q)=vdiv fall=1 td=tqs
    let qwidth_ps = 1e12*(tqf - tqs)
    echo "q_width_ps = $&qwidth_ps"
  end
end

* CHANGING RATIO
alter vmode dc = vhigh
tran 7p 64n
let errors = 0
let k = 2
let ta = 0
let tb = 0
meas tran ta when v(q)=vdiv rise=1 td=9n
meas tran tb when v(q)=vdiv rise=2 td=9n
let last = (tb - ta)/tvco
echo "period_sequence_1 = $&last"
let n = 2
while n < 5
  let ta = 0
  let tb = 0
  meas tran ta when v(q)=vdiv rise=$&n td=9n
  let m = n + 1
  meas tran tb when v(q)=vdiv rise=$&m td=9n
  let period = (tb - ta)/tvco
  echo "period_sequence_$&k = $&period"
  let expect = last + 1
  if expect > 31.5
    let expect = 24
  end
  if abs(period - expect) > 0.1
    let errors = errors + 1
  end
  let last = period
  let k = k + 1
  let n = n + 1
end
echo "sequence_errors = $&errors"
meas tran tqc when v(q)=vdiv rise=3 td=9n
meas tran tp0 when v(p0)=vlogic cross=1 td=tqc
let p_delay_ns = 1e9*(tp0 - tqc)
echo "p_change_after_q_ns = $&p_delay_ns"
.endc

.end
