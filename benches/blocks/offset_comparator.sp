comparator and trim dac while calibrating: static trip against vbl at mid-scale, step and range
xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp vdd vss ec_bias
xcomparator inp vth vbl cal trp trn comp ib_comparator vdd vss ec_comparator
xdac t0 t1 t2 t3 t4 t5 cal trp trn ib_dac vdd vss ec_trim_dac
vss vss 0 0
vdd vdd 0 {vdd}

* vbl from the bias generator into the csa's replica of m1, as in the channel
xrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
vpd pd 0 0

* wire loads as in the channel; the synchroniser's input
cw_vbl vbl vss 0.3p
cw_trp trp vss 0.05p
cw_trn trn vss 0.05p
ccomp comp vss 20f

* the shaper's output: vbl plus the sweep, through its 1.1 kohm output filter
bsh shs 0 v = v(vbl) + v(dcn)
vdcn dcn 0 0
xrf shs inp vss sky130_fd_pr__res_high_po w=0.69 l=1.25
cf inp vss 1.6p
vvth vth vbl 2m

* searching; the code is set in the control section
vcal cal 0 {vdd}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.control
op
let vv = v(vdd)
let half = vv/2
set vv = "$&vv"
set half = "$&half"

* trip at codes 32, 31, 0 and 63: coarse dc sweep, then fine about the coarse trip
foreach code 32 31 0 63
  let b5 = (floor($code/32) % 2)*$vv
  let b4 = (floor($code/16) % 2)*$vv
  let b3 = (floor($code/8) % 2)*$vv
  let b2 = (floor($code/4) % 2)*$vv
  let b1 = (floor($code/2) % 2)*$vv
  let b0 = ($code % 2)*$vv
  set b5 = "$&b5"
  set b4 = "$&b4"
  set b3 = "$&b3"
  set b2 = "$&b2"
  set b1 = "$&b1"
  set b0 = "$&b0"
  alter vt5 dc = $b5
  alter vt4 dc = $b4
  alter vt3 dc = $b3
  alter vt2 dc = $b2
  alter vt1 dc = $b1
  alter vt0 dc = $b0
  dc vdcn -40m 40m 1m
  meas dc coarse_code$code when v(comp)=$half cross=1
  let low = coarse_code$code - 0.5m
  let high = coarse_code$code + 0.5m
  set low = "$&low"
  set high = "$&high"
  dc vdcn $low $high 4u
  meas dc trip_code$code when v(comp)=$half cross=1
  let trip = trip_code$code*1e3
  set trip$code = "$&trip"
end

let offset_mv = $trip32
let step_mv = ($trip63 - $trip0)/63
let step_msb_mv = $trip32 - $trip31
let half_range_mv = ($trip63 - $trip0)/2
print offset_mv step_mv step_msb_mv half_range_mv
.endc
.end
