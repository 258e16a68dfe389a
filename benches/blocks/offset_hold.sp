baseline holder's track-and-hold at rest: its dc error between the shaper's output and the buffer
xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp vdd vss ec_bias
xh sh_out csa_out comp en out ib_buffer vdd vss ec_blh_hold
vss vss 0 0
vdd vdd 0 {vdd}

* bias as in the channel, vbl into the csa's replica of m1; the buffer's ten 1/2 diode units
xrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
vpd pd 0 0
xd0 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9 ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the shaper's output at vbl through its 1.1 kohm filter; the csa's output at rest; the buffer's
* input gate
bsh shs 0 v = v(vbl)
xrf shs sh_out vss sky130_fd_pr__res_high_po w=0.69 l=1.25
cf sh_out vss 1.6p
vcsa csa_out 0 0.6
vcomp comp 0 0
cbuf out vss 50f

* searching (counting off), then counting at rest
ven en 0 0

.control
op
let offset_mv = (v(out) - v(sh_out))*1e3
print offset_mv
let vv = v(vdd)
set vv = "$&vv"
alter ven dc = $vv
op
let rest_offset_mv = (v(out) - v(sh_out))*1e3
print rest_offset_mv
.endc
.end
