.subckt ec_trim_dac c0 c1 c2 c3 c4 c5 cal trp trn ib vdd vss

* code and cal inverters
xc0n1 c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc0p1 c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc0n2 c0x c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc0p2 c0x c0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc1n1 c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc1p1 c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc1n2 c1x c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc1p2 c1x c1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc2n1 c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc2p1 c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc2n2 c2x c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc2p2 c2x c2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc3n1 c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc3p1 c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc3n2 c3x c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc3p2 c3x c3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc4n1 c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc4p1 c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc4n2 c4x c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc4p2 c4x c4b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc5n1 c5b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc5p1 c5b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc5n2 c5x c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xc5p2 c5x c5b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcaln1 calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xcalp1 calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcaln2 calx calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xcalp2 calx calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* 20 uA against the 15 uA budget: the replica needs 5 uA a side at gm1's density;
* the comparator uses about 205 of its 250 uA

* bias: 10 uA in, 1.25 uA lvt pmos gate line
* mirrors ratio by finger count at equal finger size, so the replica keeps its density at every
* corner; large fingers, since the step follows this line's mismatch
xbn1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=4.64 as=4.64 pd=33.2 ps=33.2
xbn2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* gm replica of the comparator's first stage
* same lvt device and current density (5 uA on w/l 16 against 30 uA on w/l 96), gm = gm1/6
* l = 1 for area: the pair's offset against its 46 mV input sets the step's spread
xrt rs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=65.2 ps=65.2
xra da ga rs rs sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrb db gb rs rs sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2

* replica input: 1.25 uA through 37 kohm, 46 mV
xxp gb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrx gb ga vss sky130_fd_pr__res_high_po w=0.35 l=35
xxn ga ga vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* difference of the replica currents: one 1:1 subtraction, drains at equal voltage
xdb db db vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
xsb da db vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
xdu da da vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
* a quarter of it into the reference diode of the cells: 14 half units, i_u = i_diff/28
xmu y da vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpu y y vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=8 nf=14 ad=2.03 as=2.03 pd=15.2 ps=15.2

* binary cells, unit finger i_u/2 (about 0.1 uA), sourced into trp or trn
* bit high sends its cell to trp: a higher code raises the trip point
* half cell: trn while cal, trp while counting, so the search tests midpoints
xuh dh y vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=2.16 ps=2.16
xshp dh calb trp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xshn dh calx trn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xu0 d0 y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xs0p d0 c0x trp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xs0n d0 c0b trn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xu1 d1 y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs1p d1 c1x trp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xs1n d1 c1b trn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xu2 d2 y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=8 ad=1.16 as=1.16 pd=9.16 ps=9.16
xs2p d2 c2x trp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xs2n d2 c2b trn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xu3 d3 y vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=16 ad=2.32 as=2.32 pd=17.2 ps=17.2
xs3p d3 c3x trp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xs3n d3 c3b trn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xu4 d4 y vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=32 ad=4.64 as=4.64 pd=33.2 ps=33.2
xs4p d4 c4x trp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xs4n d4 c4b trn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xu5 d5 y vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=64 ad=9.28 as=9.28 pd=65.2 ps=65.2
xs5p d5 c5x trp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
xs5n d5 c5b trn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16

.ends ec_trim_dac
