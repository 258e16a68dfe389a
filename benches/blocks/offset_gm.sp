baseline holder transconductor: input offset against vbl, where its output current is zero
xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp vdd vss ec_bias
xgm in vbl sum park ib_gm vdd vss ec_blh_gm
vss vss 0 0
vdd vdd 0 {vdd}

* vbl from the bias generator into the csa's replica of m1, as in the channel
xrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
vpd pd 0 0
vpark park 0 0
cw_vbl vbl vss 0.3p

* the buffer's output: vbl plus the sweep, through about the follower's output resistance, and c_l
bin ins 0 v = v(vbl) + v(dcn)
vdcn dcn 0 0
xrin ins in vss sky130_fd_pr__res_high_po w=0.35 l=2
cl in vss 5p

* the shaper's summing node, which its loop holds at vbl
esum held 0 vbl 0 1
vsum sum held 0
cw_sum sum vss 0.05p

.control
op
dc vdcn -20m 20m 0.2m
meas dc coarse when i(vsum)=0 cross=1
let low = coarse - 0.3m
let high = coarse + 0.3m
set low = "$&low"
set high = "$&high"
dc vdcn $low $high 1u
meas dc zero when i(vsum)=0 cross=1
let offset_mv = zero*1e3
print offset_mv
.endc
.end
