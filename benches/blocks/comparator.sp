comparator and trim dac: static trip, code step, hysteresis, threshold pulse

vdd vdd 0 {vdd}
vsc vdd vdd_comparator 0
vsd vdd vdd_dac 0
ibc vdd ibc 10u
ibd vdd ibd 10u

* baseline and threshold from 5 kohm with a filter cap
vblsrc blsrc 0 0.45
xrbl blsrc vbl 0 sky130_fd_pr__res_high_po w=0.35 l=4.6
cbl vbl 0 5p
vthsrc thsrc 0 0.452
xrth thsrc vth 0 sky130_fd_pr__res_high_po w=0.35 l=4.6
cth vth 0 5p

* input: static level, a slow triangle of height v(span) over 12 us,
* and a cr-rc pulse of amplitude v(amp) and time constant v(tau)
vdc dcn 0 0.45
vspan span 0 0
vamp amp 0 0
vtau tau 0 12n
bin src 0 v = v(dcn) + v(span)*(time < 6u ? time/6u : max(0, 2 - time/6u))
+ + (time > 20n ? v(amp)*(time-20n)/v(tau)*exp(1-(time-20n)/v(tau)) : 0)
rin src inp 200

vcal cal 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

xcomp inp vth vbl cal trp trn out ibc vdd_comparator 0 ec_comparator
xdac c0 c1 c2 c3 c4 c5 cal trp trn ibd vdd_dac 0 ec_trim_dac
* synchroniser input and wire
cout out 0 20f

.control
op
let vv = v(vdd)
let half = vv/2
let vb = v(vbl)
set vv = "$&vv"
set half = "$&half"
set vb = "$&vb"

* search: static trip by dc sweep, coarse then fine, at codes 32, 31, 63 and 0
alter vcal dc = $vv
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = $vv
dc vdc 0.425 0.475 0.2m
meas dc coarse_t32 when v(out)=$half rise=1
let a = coarse_t32 - 0.4m
let b = coarse_t32 + 0.4m
set a = "$&a"
set b = "$&b"
dc vdc $a $b 2u
meas dc fine_t32 when v(out)=$half rise=1
let t = (fine_t32 - $vb)*1e3
set t32 = "$&t"
alter vcal dc = $vv
alter vc0 dc = $vv
alter vc1 dc = $vv
alter vc2 dc = $vv
alter vc3 dc = $vv
alter vc4 dc = $vv
alter vc5 dc = 0
dc vdc 0.425 0.475 0.2m
meas dc coarse_t31 when v(out)=$half rise=1
let a = coarse_t31 - 0.4m
let b = coarse_t31 + 0.4m
set a = "$&a"
set b = "$&b"
dc vdc $a $b 2u
meas dc fine_t31 when v(out)=$half rise=1
let t = (fine_t31 - $vb)*1e3
set t31 = "$&t"
alter vcal dc = $vv
alter vc0 dc = $vv
alter vc1 dc = $vv
alter vc2 dc = $vv
alter vc3 dc = $vv
alter vc4 dc = $vv
alter vc5 dc = $vv
dc vdc 0.425 0.475 0.2m
meas dc coarse_t63 when v(out)=$half rise=1
let a = coarse_t63 - 0.4m
let b = coarse_t63 + 0.4m
set a = "$&a"
set b = "$&b"
dc vdc $a $b 2u
meas dc fine_t63 when v(out)=$half rise=1
let t = (fine_t63 - $vb)*1e3
set t63 = "$&t"
alter vcal dc = $vv
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
dc vdc 0.425 0.475 0.2m
meas dc coarse_t0 when v(out)=$half rise=1
let a = coarse_t0 - 0.4m
let b = coarse_t0 + 0.4m
set a = "$&a"
set b = "$&b"
dc vdc $a $b 2u
meas dc fine_t0 when v(out)=$half rise=1
let t = (fine_t0 - $vb)*1e3
set t0 = "$&t"
alter vcal dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = $vv

* counting at code 32: hysteresis makes dc sweeps ambiguous, so a 0.1 mV/us triangle
* from 1.5 to 2.7 mV above the search trip
let a = $vb + ($t32 + 1.5)*1e-3
set a = "$&a"
alter vdc dc = $a
alter vspan dc = 1.2m
tran 1n 12u 0 2n
meas tran ramp_up when v(out)=$half rise=1
meas tran ramp_down when v(out)=$half fall=1
let tup = ramp_up/6u*1.2 + $t32 + 1.5
let tdown = (12u - ramp_down)/6u*1.2 + $t32 + 1.5
set tup = "$&tup"
set tdown = "$&tdown"
alter vspan dc = 0

let trip_cal1_mv = $t32
let trip_cal0_mv = $tup
let trip_code0_mv = $t0
let trip_code63_mv = $t63
let half_range_mv = ($t63 - $t0)/2
let step_mv = ($t63 - $t0)/63
let step_msb_mv = $t32 - $t31
let cal_shift_mv = $tup - $t32 - 2
let hysteresis_mv = $tup - $tdown
print trip_cal1_mv trip_cal0_mv trip_code0_mv trip_code63_mv half_range_mv step_mv step_msb_mv cal_shift_mv hysteresis_mv

* rest: counting at baseline, current from a transient
alter vdc dc = $vb
tran 0.1n 1u
meas tran i_comparator avg i(vsc) from=0.2u to=1u
meas tran i_dac avg i(vsd) from=0.2u to=1u
meas tran out_rest_max max v(out) from=0.2u to=1u
let i_vdd_ua = (i_comparator + i_dac)*1e6
let i_comparator_ua = i_comparator*1e6
let i_dac_ua = i_dac*1e6
let rest_toggles = out_rest_max gt $half
print i_vdd_ua i_comparator_ua i_dac_ua rest_toggles

* threshold pulse: smallest amplitude that fires, by bisection to 4 uV
let trip = $tup*1e-3
set trip = "$&trip"
foreach tn 10 12 16
  let tauv = $tn*1e-9
  let tstop = $tn*8e-9 + 30e-9
  set tstop = "$&tstop"
  alter vtau dc = tauv
  set lo = 0
  set hi = 1e-3
  repeat 8
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    let ampv = $trip + $mid
    alter vamp dc = ampv
    tran 0.05n $tstop
    if vecmax(v(out)) gt $half
      set hi = "$mid"
    else
      set lo = "$mid"
    end
  end
  let excess = $hi*1e3
  echo "pulse_excess_mv_tau$tn = $&excess"
  let ampv = $trip + $hi
  alter vamp dc = ampv
  tran 0.05n $tstop
  meas tran t_fire_tau$tn when v(out)=$half rise=1
  let delay = (t_fire_tau$tn - 20e-9)*1e9
  echo "delay_ns_tau$tn = $&delay"
end

* 500 fC pulse: one edge, then back at rest
alter vtau dc = 12e-9
alter vamp dc = 0.5
tran 0.05n 400n
meas tran big_rise when v(out)=$half rise=1
meas tran big_fall when v(out)=$half fall=1
meas tran big_late_max max v(out) from=300n to=400n
let big_width_ns = (big_fall - big_rise)*1e9
let big_ringing = big_late_max gt $half
print big_width_ns big_ringing
.endc
