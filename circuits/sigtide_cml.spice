.subckt sigtide_cml avdd avss inp inn ib outp outn

* INPUT BIAS
xrb1 avdd vcm avss sky130_fd_pr__res_high_po_0p35 l=17.7  $ about 19 kohm
xrb2 vcm avss avss sky130_fd_pr__res_high_po_0p35 l=40.6  $ about 42 kohm, vcm near 1.24 V
xcb vcm avss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrgp vcm gp avss sky130_fd_pr__res_high_po_0p35 l=39.4  $ 40 kohm gate bias
xrgn vcm gn avss sky130_fd_pr__res_high_po_0p35 l=39.4
xcap inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF coupling
xcan inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TAIL MIRROR
xmb ib ib avss avss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ receives 20 uA
xmt1 s1 ib avss avss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18  $ 0.8 mA
xmt2 s2 ib avss avss sky130_fd_pr__nfet_01v8 w=750 l=0.5 nf=150 ad=108.75 as=110.2 pd=793.5 ps=804.08  $ 3 mA

* FIRST STAGE
xm1 o1n gp s1 avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ small, for a low tank load
xm2 o1p gn s1 avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr1p avdd o1n avss sky130_fd_pr__res_high_po_5p73 l=7.55  $ 500 ohm, 0.4 V swing at 0.8 mA
xr1n avdd o1p avss sky130_fd_pr__res_high_po_5p73 l=7.55

* SECOND STAGE
xm3 outn o1p s2 avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm4 outp o1n s2 avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xr2p0 avdd outn avss sky130_fd_pr__res_high_po_5p73 l=3.4  $ two in parallel, 133 ohm, 0.4 V swing at 3 mA
xr2p1 avdd outn avss sky130_fd_pr__res_high_po_5p73 l=3.4
xr2n0 avdd outp avss sky130_fd_pr__res_high_po_5p73 l=3.4
xr2n1 avdd outp avss sky130_fd_pr__res_high_po_5p73 l=3.4
.ends sigtide_cml
