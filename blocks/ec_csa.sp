* out_n is the follower's output and out the feedback node: the loop is closed outside the
* cell (every instance ties both ports to one net), so the loop-gain bench can break it there
* and the drawn cell holds no ideal source. rep is the baseline reference's replica of m1,
* fed by the bias generator, drawn beside m1 so that the two match.
.subckt ec_csa in out out_n rep ib1 ib2 ibsf vdd vss

* input device
* 100 units of 10/0.15 at 360 uA, weak inversion: gm/i_d near 23 /V at tt, 27 C, so gm1 near
* 8 mS; at 32 units (gm/i_d 18.7) v_gs1 left the load no room for a cascode at ss, 1.62 V, 0 C.
* 360 uA, not 300: m1 was a fifth of the output noise at 85 C (noise bench)
xm1 d1 in vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=100 ad=290 as=290 pd=2058 ps=2058
* baseline replica: 10 units of m1 at 37.4 uA (4 % denser than m1 at 360 uA), diode-connected,
* so that vbl sits at m1's gate; the 4 % centres csa_out - vbl over tt, ss and ff (csa bench)
xmrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* cascode, 100 uA: gm2 about 1.8 mS keeps the d1 pole far out
xm2 hi vcn d1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=81.2 ps=81.2

* load i1, 100 uA, cascoded in weak inversion
* xm4 320/1.5: vdsat near 0.1 V, so it keeps its current with 0.2 V across it
xm4 lc vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1.5 nf=20 ad=92.8 as=92.8 pd=641.2 ps=641.2
* xm5 20 units of 16/0.5 at 5 uA each, weak inversion: v_sg near its threshold, and its gate
* sits one unit's v_sg below vdd - 0.2 V, so hi may rise to about vdd - 0.3 V
xm5 hi vbc lc vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=20 ad=92.8 as=92.8 pd=641.2 ps=641.2
* cascode gate: one xm5 unit at its density under 0.2 V (5 uA in 40 kohm), so lc rests near
* vdd - 0.2 V and xm4 keeps 0.2 V of drain-source voltage at every corner
xrc vdd rc vss sky130_fd_pr__res_high_po w=0.35 l=44
xm32 vbc vbc rc vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm31 vbc ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* extra branch i2, 260 uA into d1 alone
* vdsat 0.5 V: gm 0.9 mS, a low noise current into d1
xm7 s7 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=2 nf=52 ad=15.08 as=15.08 pd=105.56 ps=105.56
* gate at vss: 0.36-0.39 V across it, at the edge of saturation at tt and ff
xm6 d1 vss s7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* follower, 80 uA
* low vt, wide (weak inversion) and its body on its source in its own p-well (deep n-well): no
* body effect, so v_gs near 0.3 V and hi may stand high under the cascoded load
xm9 vdd hi out_n out_n sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=482.4 ps=482.4
* sinks the 45 uA of rin and rf at a 100 fC peak; the edge of a 100 fC pulse asks
* more, so its step overshoots by up to 13 % (the cr-rc filtered peak by 1.5 %)
xm10 out ibsf vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=65.16 ps=65.16

* feedback, rf 34.5 kohm, cf 0.333 pf: 11.5 ns. against 20 kohm and 0.6 pf, rf's noise current
* falls by 42 %. 36 kohm (12 ns) left the extracted core at 24.98 ns of peaking at ss, 85 C,
* since the drawn cf reads 5 % larger (pulse bench, extracted)
xrf out in vss sky130_fd_pr__res_high_po w=0.69 l=73.88
xcf in out sky130_fd_pr__cap_mim_m3_1 w=12.79 l=12.79

* compensation
* 0.12 pf with a zero against the follower's pole: with cf at 0.333 pf, 0.15 pf left 70 deg at ss,
* 85 C and slowed the rise, which the peaking time at ss, 85 C could not spare (csa bench)
xcc hi hz sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xrz hz vss vss sky130_fd_pr__res_high_po w=0.69 l=9.4

* bias inputs, 10 uA each
xm20 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xm21 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xm22 ibsf ibsf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* i1 reference, 5 uA, mirrored 1:20, cascoded as the load is
* long and narrow nmos: low gm, since the mirror multiplies its noise current by 20
xm23 vbp1r ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm24 lcr vbp1r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm24c vbp1r vbc lcr vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* i2 reference, 5 uA, mirrored 1:52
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
* a stack of m1 units and an xm2 replica puts d1 near v_gs1, so that m1 sees about the drain
* voltage of the diode-connected replica
xm28 vcnr vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xm29 vcnr vcnr stack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32
xm30 stack stack vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
* filtered: the stack's noise moves d1 and, through xm1's drain conductance, its current
xr3 vcnr vcn vss sky130_fd_pr__res_high_po w=0.35 l=100
xc3 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=31.16 ps=31.16

.ends ec_csa
