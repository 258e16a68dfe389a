bias start-up from power-down release and from a supply ramp
xb pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 rep vbl vblp vdd vss ec_bias
* the csa's baseline replica (10 units of its input device, diode-connected)
xlrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* consumers' input diodes and 0.2 pF of wire on each bias line
xl1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 ib4 ib4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 ib5 ib5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 ib6 ib6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl7 ib7 ib7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense ib8 ib8s 0
xl8 ib8s ib8s vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
c1 ib1 vss 0.2p
c2 ib2 vss 0.2p
c3 ib3 vss 0.2p
c4 ib4 vss 0.2p
c5 ib5 vss 0.2p
c6 ib6 vss 0.2p
c7 ib7 vss 0.2p
c8 ib8 vss 0.2p
vss vss 0 0

* supply steady and pd released at 1 us; then a 10 us supply ramp with pd held low
.param tramp=1n pdv={vdd}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
* pd from logic: 1 ns edges through 1 kohm
vpd pds 0 pwl(0 {pdv} 1u {pdv} 1.001u 0)
rpd pds pd 1k

.options method=gear
.control
save i(vsense) i(vdd)
tran 2n 6u
wrdata startup_pd.dat i(vsense)
meas tran ipd find i(vdd) at=0.9u
let ipd_ua = abs(ipd) * 1e6
echo "ipd_ua = $&ipd_ua"
alterparam tramp=10u
alterparam pdv=0
reset
save i(vsense) i(vdd)
tran 5n 24u
wrdata startup_ramp.dat i(vsense)
.endc
.end
