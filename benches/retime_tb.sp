Sigtide retimer setup and hold distances at ratio 27
* Run through signoff (signoff sim signoff/sigtide.toml retime), which supplies the models, the kit cells,
* the corner, the temperature and vdd.

.include circuits/sigtide_div_buffer.spice
.include circuits/sigtide_div_cell_tspc.spice
.include circuits/sigtide_div_cell.spice
.include circuits/sigtide_mmd.spice
.include circuits/sigtide_div_retime.spice

.param fvco=2.8g
.param vreg_level=1.45
.csparam tvco={1/fvco}
.csparam vlogic={vdd/2}

* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vvreg vreg_src 0 {vreg_level}
rvreg vreg_src vreg 0.5
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 0.5

* TANK DRIVE
vtankp tankp 0 sin(0.7 0.6 {fvco} 0 0 0)
vtankn tankn 0 sin(0.7 0.6 {fvco} 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100

* RATIO 27
vp p_src 0 {vdd}
rp0 p_src p0 200
rp1 p_src p1 200
rp3 p_src p3 200
rp2 0 p2 200

* DIVIDER PATH
xbuf avdd 0 inp inn clk sigtide_div_buffer
xmmd avdd 0 clk p0 p1 p2 p3 d sigtide_mmd
xret vreg 0 inp inn d q sigtide_div_retime
cw_d d 0 10f

* LOADS ON Q
cw_q q 0 10f
xpfd q vreg vreg 0 0 vreg vreg pfd_q sky130_fd_sc_hd__dfrtp_1
xlogbuf q 0 0 dvdd dvdd div_clk_tree sky130_fd_sc_hd__buf_2
cw_tree div_clk_tree 0 20f
xtreeflop div_clk_tree 0 0 0 dvdd dvdd tree_q sky130_fd_sc_hd__dfxtp_1

* LOGIC BUFFER HELD AT THE Q LEVELS
* Copies of the first logic buffer on their own dvdd source, with the input at
* vreg and at 0 V, give the static current that the vreg swing costs on dvdd.
vdvdd_high high_src 0 {vdd}
vdvdd_low low_src 0 {vdd}
vq_high q_high 0 {vreg_level}
xbuf_high q_high 0 0 high_src high_src y_high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 low_src low_src y_low sky130_fd_sc_hd__buf_2
vdvdd_sag sag_src 0 {vdd}
vq_sag q_sag 0 {0.95*vreg_level} $ vreg with vref 5% low
xbuf_sag q_sag 0 0 sag_src sag_src y_sag sky130_fd_sc_hd__buf_2

* START STATE
* Clocks at a rail and dynamic nodes set, so the operating point needs no stepping.
.ic v(xbuf.ap)=0 v(xbuf.an)=0 v(xret.ap)=0 v(xret.an)={vreg_level}
.ic v(xmmd.xcell1.q)=0 v(xmmd.xcell1.mb)={vdd}
.ic v(xmmd.clk3)=0 v(xmmd.xcell2.mb)={vdd}
.ic v(xmmd.clk4)=0 v(xmmd.xcell3.mb)={vdd}
.ic v(xmmd.nc4)=0 v(xmmd.xcell4.mb)={vdd}
.ic v(xret.qa)=0 v(q)=0 v(pfd_q)=0

.option method=trap
.control
set num_threads=1
option noinit
let vhalf = 0.725
tran 7p 21n

* D EDGES AROUND THE SAMPLING EDGE
* db is d inverted at the flop input. The sampling edge is the first clock edge after d rises.
meas tran tdf when v(xret.db)=vhalf fall=1 td=10n
meas tran tdr when v(xret.db)=vhalf rise=1 td=tdf
meas tran tsmp when v(xret.ck)=vhalf rise=1 td=tdf
let tback = tdf - tvco
meas tran tprev when v(xret.ck)=vhalf rise=1 td=tback
let tafter = tsmp + 0.1*tvco
meas tran tnext when v(xret.ck)=vhalf rise=1 td=tafter
meas tran tqr when v(q)=vhalf rise=1 td=tsmp
meas tran tqf when v(q)=vhalf fall=1 td=tqr

let setup_ps = 1e12*(tsmp - tdf)
let hold_ps = 1e12*(tdr - tsmp)
let clear_before_ps = 1e12*(tdf - tprev)
let clear_after_ps = 1e12*(tnext - tdr)
let q_delay_ps = 1e12*(tqr - tsmp)
let q_width_ps = 1e12*(tqf - tqr)
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "clear_before_ps = $&clear_before_ps"
echo "clear_after_ps = $&clear_after_ps"
echo "q_delay_ps = $&q_delay_ps"
echo "q_width_ps = $&q_width_ps"
meas tran ck_high max v(xret.ck) from=10n to=21n
meas tran ck_low min v(xret.ck) from=10n to=21n
let ck_high_v = ck_high
let ck_low_v = ck_low
echo "ck_high_v = $&ck_high_v"
echo "ck_low_v = $&ck_low_v"

* FIRST LOGIC BUFFER ON DVDD
meas tran tcr when v(div_clk_tree)=vlogic rise=1 td=tsmp
meas tran tcf when v(div_clk_tree)=vlogic fall=1 td=tcr
meas tran clk_high max v(div_clk_tree) from=tcr to=tcf
meas tran clk_low min v(div_clk_tree) from=10n to=tcr
meas tran ihigh avg i(vdvdd_high) from=10n to=21n
meas tran ilow avg i(vdvdd_low) from=10n to=21n
meas tran isag avg i(vdvdd_sag) from=10n to=21n
let clk_rise_delay_ps = 1e12*(tcr - tqr)
let clk_fall_delay_ps = 1e12*(tcf - tqf)
let clk_width_ps = 1e12*(tcf - tcr)
let clk_high_v = clk_high
let clk_low_v = clk_low
let buffer_static_high_ua = -1e6*ihigh
let buffer_static_low_ua = -1e6*ilow
let buffer_static_sag_ua = -1e6*isag
echo "clk_rise_delay_ps = $&clk_rise_delay_ps"
echo "clk_fall_delay_ps = $&clk_fall_delay_ps"
echo "clk_width_ps = $&clk_width_ps"
echo "clk_high_v = $&clk_high_v"
echo "clk_low_v = $&clk_low_v"
echo "buffer_static_high_ua = $&buffer_static_high_ua"
echo "buffer_static_low_ua = $&buffer_static_low_ua"
echo "buffer_static_sag_ua = $&buffer_static_sag_ua"
.endc
.end
