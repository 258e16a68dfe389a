* out_n is the follower's output and out the feedback node: the loop is closed outside the
* cell (every instance ties both ports to one net), so the loop-gain bench can break it there
* and the drawn cell holds no ideal source
.subckt ec_csa in out out_n ib1 ib2 ibsf vdd vss

* input device
* 32 units of 10/0.15 at 300 uA, moderate inversion: gm1 5.5-6 mS for noise
* the bias generator's vbl is a replica of one unit at 300/32 uA
xm1 d1 in vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=92.8 as=92.8 pd=641.2 ps=641.2
* cascode, 100 uA: gm2 about 1.8 mS keeps the d1 pole far out
xm2 hi vcn d1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=81.2 ps=81.2

* load i1, 100 uA
* not cascoded: at ss, 1.62 V, 0 C hi rests only 0.32 V below vdd, room for one device
* vdsat 0.2 V, gm 0.85 mS; long so that i1 holds within 4 % while hi moves 0.4 V over corners
xm4 hi vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=40 ad=92.8 as=92.8 pd=641.2 ps=641.2

* extra branch i2, 200 uA into d1 alone
* vdsat 0.5 V: gm 0.7 mS, a low noise current into d1
xm7 s7 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=40 ad=11.6 as=11.6 pd=81.2 ps=81.2
* gate at vss: 0.36-0.39 V across it, at the edge of saturation at tt and ff
xm6 d1 vss s7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* follower, 80 uA
* low vt and wide (weak inversion) for the room under xm4 at ss
xm9 vdd hi out_n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=321.2 ps=321.2
* sinks the 45 uA of rin and rf at a 100 fC peak; the edge of a 100 fC pulse asks
* more, so its step overshoots by up to 13 % (the cr-rc filtered peak by 1.5 %)
xm10 out ibsf vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16

* feedback, rf 20 kohm, cf 0.6 pf: 12 ns
xrf out in vss sky130_fd_pr__res_high_po w=1 l=60
xcf in out sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* compensation
* 0.2 pf with a zero near 330 MHz against the follower's pole: 68-74 deg at 5 pF
xcc hi hz sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz hz vss vss sky130_fd_pr__res_high_po w=1 l=6

* bias inputs, 10 uA each
xm20 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xm21 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xm22 ibsf ibsf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* i1 reference, 5 uA, mirrored 1:20
* long and narrow: low gm, since the mirror multiplies its noise current by 20
xm23 vbp1r ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm24 vbp1r vbp1r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* i2 reference, 5 uA, mirrored 1:40
xm25 vbp2r ib2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm26 s7r vbp2r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm27 vbp2r vss s7r vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=2.16 ps=2.16

* reference noise filters
* out settles to 1 mV within 1.6 us of the bias currents starting
xr1 vbp1r vbp1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xc1 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=31.16 ps=31.16
xr2 vbp2r vbp2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xc2 vdd vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=31.16 ps=31.16

* cascode gate, 10 uA
* a stack of one m1 unit and an xm2 replica at their densities puts d1 at v_gs1,
* so that xm1 sees the drain voltage of the diode-connected vbl replica
xm28 vcnr vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16
xm29 vcnr vcnr stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xm30 stack stack vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16
* filtered: the stack's noise moves d1 and, through xm1's drain conductance, its current
xr3 vcnr vcn vss sky130_fd_pr__res_high_po w=0.35 l=100
xc3 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=31.16 ps=31.16

.ends ec_csa
