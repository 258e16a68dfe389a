.subckt ec_comparator inp vth vbl cal trp trn out ib vdd vss

* cal inverters
xcal1 calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xcal2 calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcal3 calx calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xcal4 calx calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* reference select: vbl while cal, vth while counting
xtg1 vbl calx ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xtg2 vbl calb ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xtg3 vth calb ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xtg4 vth calx ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* bias: 10 uA in, mirrored to an lvt pmos gate line
* the lvt line keeps the nmos mirror out of triode at ss; nmos in 2 x 8 um fingers as in
* the dac, so both blocks' lines move alike; tails in 4 um fingers like the pmos diode
xbn1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=4.64 as=4.64 pd=33.2 ps=33.2
xbn2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=4.64 as=4.64 pd=33.2 ps=33.2
xbp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* first stage, trim and hysteresis enter at its loads
* current into trp raises the trip point, into trn lowers it
* 2 x 30 uA, gm1 0.4 mS; lvt for the 0.3 V input common mode; bulk on source like the dac replica
xt1 s1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=6.96 as=6.96 pd=49.2 ps=49.2
xp1a trp inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=13.9 as=13.9 pd=97.2 ps=97.2
xp1b trn ref s1 s1 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=13.9 as=13.9 pd=97.2 ps=97.2
* 13 kohm: load nodes near 0.4 V so the pair stays saturated at vbl 0.3 V
xr1a trp vss vss sky130_fd_pr__res_high_po w=0.35 l=12
xr1b trn vss vss sky130_fd_pr__res_high_po w=0.35 l=12

* second stage: 2 x 20 uA into 22 kohm, gain about 3, flat past 150 MHz
xt2 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xp2a n2a trp s2 s2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xp2b n2b trn s2 s2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xr2a n2a vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xr2b n2b vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* third stage, as the second
xt3 s3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xp3a n3a n2a s3 s3 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xp3b n3b n2b s3 s3 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xr3a n3a vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xr3b n3b vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* fourth stage, to single ended: 2 x 20 uA
xt4 s4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xp4a m4 n3a s4 s4 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xp4b g4 n3b s4 s4 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xn4a m4 m4 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xn4b g4 m4 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* gain stage to full swing, same density as the mirror, small for little miller load
xn5 h5 g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xt5 h5 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* output inverters
xo1 outb h5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xo2 outb h5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xo3 raw outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xo4 raw outb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* pulse-width filter: out rises only once raw has been high for about 3 ns
* the shaper's edge spike at a negative charge holds raw high for under 1 ns, a threshold pulse
* for 13 ns or more; the falling edge passes straight through
xrd outb rdly vss sky130_fd_pr__res_high_po w=0.35 l=40
xcd rdly vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd1 dly rdly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xd2 dly rdly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xa1 gateb raw na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xa2 na dly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xa3 gateb raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xa4 gateb dly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xa5 out gateb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xa6 out gateb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* hysteresis while counting: a small current follows out
* about 1/400 of the bias line from two long devices in series: 2 x 25 nA / gm1 = 0.12 mV
xh1 hs1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=2 ps=2
xh2 h0 pb hs1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=2 ps=2
xh3 h1 calx h0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xh4 h1 outb trp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xh5 h1 out trn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

.ends ec_comparator
