trim dac alone: mid-scale error and full-scale current into the comparator's first-stage loads
xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp vdd vss ec_bias
xdac t0 t1 t2 t3 t4 t5 cal trp trn ib_dac vdd vss ec_trim_dac
vss vss 0 0
vdd vdd 0 {vdd}

* bias as in the channel, vbl into the csa's replica of m1
xrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
vpd pd 0 0

* the first stage's load nodes held near their working level, about 0.35 V
vtrp trp 0 0.35
vtrn trn 0 0.35

* searching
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
set vv = "$&vv"

* difference of the currents into trp and trn at codes 0, 63 and 32
op
let d0 = i(vtrp) - i(vtrn)
set d0 = "$&d0"
alter vt5 dc = $vv
alter vt4 dc = $vv
alter vt3 dc = $vv
alter vt2 dc = $vv
alter vt1 dc = $vv
alter vt0 dc = $vv
op
let d63 = i(vtrp) - i(vtrn)
set d63 = "$&d63"
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let d32 = i(vtrp) - i(vtrn)

* one code moves one unit from trn to trp; at code 32 while searching the difference is half a unit,
* a quarter of a code
let lsb = ($d63 - $d0)/63
let full_scale_ua = ($d63 - $d0)*1e6
let lsb_na = lsb*1e9
let mid_error_lsb = d32/lsb - 0.25
print full_scale_ua lsb_na mid_error_lsb
.endc
.end
