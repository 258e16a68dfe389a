comparator and trim dac at mid-scale: hysteresis and pulse excess while counting

vdd vdd 0 {vdd}
ibc vdd ibc 10u
ibd vdd ibd 10u

* baseline and threshold from 5 kohm with a filter cap, as the bias generator's vbl
vblsrc blsrc 0 0.45
xrbl blsrc vbl 0 sky130_fd_pr__res_high_po w=0.35 l=4.6
cbl vbl 0 5p
vthsrc thsrc 0 0.452
xrth thsrc vth 0 sky130_fd_pr__res_high_po w=0.35 l=4.6
cth vth 0 5p

* input: static level, a slow triangle of height v(span) over 12 us, and a cr-rc pulse of
* amplitude v(amp) with a 12 ns time constant, through the shaper's output filter resistance
vdc dcn 0 0.45
vspan span 0 0
vamp amp 0 0
bin src 0 v = v(dcn) + v(span)*(time < 6u ? time/6u : max(0, 2 - time/6u))
+ + (time > 20n ? v(amp)*(time-20n)/12n*exp(1-(time-20n)/12n) : 0)
xrin src inp 0 sky130_fd_pr__res_high_po w=0.35 l=1.2

vcal cal 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}

xcomp inp vth vbl cal trp trn out ibc vdd 0 ec_comparator
xdac c0 c1 c2 c3 c4 c5 cal trp trn ibd vdd 0 ec_trim_dac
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

* search trip at code 32, cal high: dc sweep, coarse then fine
alter vcal dc = $vv
dc vdc 0.425 0.475 0.2m
meas dc search_coarse when v(out)=$half rise=1
let a = search_coarse - 0.4m
let b = search_coarse + 0.4m
set a = "$&a"
set b = "$&b"
dc vdc $a $b 2u
meas dc search_fine when v(out)=$half rise=1
let t = (search_fine - $vb)*1e3
set trip = "$&t"
alter vcal dc = 0

* counting: a 0.1 mV/us triangle from 1.5 to 2.7 mV above the search trip, since hysteresis
* makes dc sweeps ambiguous
let a = $vb + ($trip + 1.5)*1e-3
set a = "$&a"
alter vdc dc = $a
alter vspan dc = 1.2m
tran 1n 12u 0 2n
meas tran count_up when v(out)=$half rise=1
meas tran count_down when v(out)=$half fall=1
let tup = count_up/6u*1.2 + $trip + 1.5
let tdown = (12u - count_down)/6u*1.2 + $trip + 1.5
set tup = "$&tup"
set tdown = "$&tdown"
alter vspan dc = 0
let search_trip_mv = $trip
let counting_trip_mv = $tup
let hysteresis_mv = $tup - $tdown
print search_trip_mv counting_trip_mv hysteresis_mv

* pulse excess: what a cr-rc pulse from the baseline needs over the counting trip to fire,
* bisected to 4 uV
let vtrip = $tup*1e-3
set vtrip = "$&vtrip"
alter vdc dc = $vb
set lo = 0
set hi = 1e-3
repeat 8
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  let ampv = $vtrip + $mid
  alter vamp dc = ampv
  tran 0.05n 126n
  if vecmax(v(out)) gt $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let pulse_excess_mv = $hi*1e3
print pulse_excess_mv
.endc
