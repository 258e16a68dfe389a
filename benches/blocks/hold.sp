baseline holder's track-and-hold alone: trigger latency and threshold, stretch, bound, injection
xh in trig comp en out ib vdd vss ec_blh_hold
vss vss 0 0
vdd vdd 0 {vdd}
* the buffer's bias line: 10 uA into ten 1/2 units, as in the buffer
ib vdd ib 10u
xd0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the buffer's input: its level shifter's gate, about 50 fF
cbuf out vss 50f
.param rest=0.6
* the shaper's output, flat at its rest
vin in 0 {rest}
* the csa's output: falls in 1.5 ns and comes back over 40 ns, as after a pulse
* 250 mV (100 fC) at 1, 2 and 3 us; from 6 us every 0.5 us: 5, 10, ... 80 mV; up 250 mV (-100 fC)
* at 13 us and 600 mV at 14 us; 16.2 us: 250 mV with en low
vtrig trig 0 pwl(0 {rest}
+ 1u {rest} 1.0015u {rest-0.25} 1.04u {rest} 2u {rest} 2.0015u {rest-0.25} 2.04u {rest}
+ 3u {rest} 3.0015u {rest-0.25} 3.04u {rest}
+ 6u {rest} 6.0015u {rest-0.005} 6.04u {rest} 6.5u {rest} 6.5015u {rest-0.010} 6.54u {rest}
+ 7u {rest} 7.0015u {rest-0.015} 7.04u {rest} 7.5u {rest} 7.5015u {rest-0.020} 7.54u {rest}
+ 8u {rest} 8.0015u {rest-0.025} 8.04u {rest} 8.5u {rest} 8.5015u {rest-0.030} 8.54u {rest}
+ 9u {rest} 9.0015u {rest-0.035} 9.04u {rest} 9.5u {rest} 9.5015u {rest-0.040} 9.54u {rest}
+ 10u {rest} 10.0015u {rest-0.045} 10.04u {rest} 10.5u {rest} 10.5015u {rest-0.050} 10.54u {rest}
+ 11u {rest} 11.0015u {rest-0.060} 11.04u {rest} 11.5u {rest} 11.5015u {rest-0.070} 11.54u {rest}
+ 12u {rest} 12.0015u {rest-0.080} 12.04u {rest}
+ 13u {rest} 13.0015u {rest+0.25} 13.04u {rest} 14u {rest} 14.0015u {rest+0.6} 14.04u {rest}
+ 16.2u {rest} 16.2015u {rest-0.25} 16.24u {rest})
* the comparator: high from 7 to 75 ns after the trigger at 2 us (a 100 fC pulse), stuck high for
* 2 us after the one at 3 us, 75 ns alone at 5.5 us (a pulse under the trigger's threshold), 75 ns
* at 16.5 us with en low
vcomp comp 0 pwl(0 0 2.007u 0 2.0072u {vdd} 2.075u {vdd} 2.0752u 0
+ 3.007u 0 3.0072u {vdd} 5u {vdd} 5.0002u 0 5.5u 0 5.5002u {vdd} 5.575u {vdd} 5.5752u 0
+ 16.5u 0 16.5002u {vdd} 16.575u {vdd} 16.5752u 0)
* counting until 16 us
ven en 0 pwl(0 {vdd} 16u {vdd} 16.0002u 0)
.control
save v(out) v(xh.hold) v(trig) v(comp) v(vdd)
tran 0.1n 17u 0 0.5n
let half = v(vdd)[0] / 2
* trigger latency at 100 fC: from the start of the fall to hold
meas tran t_hold1 when v(xh.hold)=$&half rise=1
let latency_ns = (t_hold1 - 1u) * 1e9
echo "latency_ns = $&latency_ns"
* the stretch after the comparator falls (2.075 us)
meas tran t_free2 when v(xh.hold)=$&half fall=2
let stretch_ns = (t_free2 - 2.075u) * 1e9
echo "stretch_ns = $&stretch_ns"
* the injection: the held output against its value before the hold, mid-hold
meas tran out_before find v(out) at=1.99u
meas tran out_held find v(out) at=2.05u
let injection_signed_mv = (out_held - out_before) * 1e3
echo "injection_signed_mv = $&injection_signed_mv"
let injection_mv = abs(injection_signed_mv)
echo "injection_mv = $&injection_mv"
* and after the release: the step left on the output 5 ns after the hold ends (past the switching
* glitch; it settles through the 45 ns low-pass), input flat
let t_rel5 = t_free2 + 5n
meas tran out_released find v(out) at=$&t_rel5
let release_signed_mv = (out_released - out_before) * 1e3
echo "release_signed_mv = $&release_signed_mv"
let release_mv = abs(release_signed_mv)
echo "release_mv = $&release_mv"
* bound: the comparator stuck high after the trigger at 3 us
meas tran t_hold3 when v(xh.hold)=$&half rise=3
meas tran t_free3 when v(xh.hold)=$&half fall=3
let bound_ns = (t_free3 - t_hold3) * 1e9
echo "bound_ns = $&bound_ns"
* the comparator alone starts no hold
let lone = (time ge 5.5u) * (time lt 5.9u)
let lone_peak = vecmax(v(xh.hold) * lone)
let comparator_alone_holds = lone_peak gt half
echo "comparator_alone_holds = $&comparator_alone_holds"
* threshold: the smallest fall that holds, then the largest that does not
let falls = vector(15)
compose falls values 5 10 15 20 25 30 35 40 45 50 60 70 80 999 999
let fired = 999
let quiet = 0
let k = 0
repeat 13
  let start = 6u + k * 0.5u
  let inside = (time ge start) * (time lt start + 0.4u)
  let peak = vecmax(v(xh.hold) * inside)
  if peak gt half
    if fired eq 999
      let fired = falls[k]
    end
  else
    if fired eq 999
      let quiet = falls[k]
    end
  end
  let k = k + 1
end
echo "threshold_mv = $&fired"
echo "quiet_below_mv = $&quiet"
* nothing holds at rest (a trigger whose mismatch outruns its offset would hold for good)
meas tran rest_hold find v(xh.hold) at=0.9u
let rest_holds = rest_hold gt half
echo "rest_holds = $&rest_holds"
* a negative pulse holds too, until its negative stretch ends, and nothing follows it: the
* coupling's undershoot after it looks like the start of a positive pulse
meas tran t_neg_on when v(xh.hold)=$&half td=13u rise=1
meas tran t_neg_off when v(xh.hold)=$&half td=13u fall=1
let negative_latency_ns = (t_neg_on - 13u) * 1e9
echo "negative_latency_ns = $&negative_latency_ns"
let negative_hold_ns = (t_neg_off - t_neg_on) * 1e9
echo "negative_hold_ns = $&negative_hold_ns"
let after = (time gt t_neg_off + 10n) * (time lt 13.9u)
let after_peak = vecmax(v(xh.hold) * after)
meas tran t_big_off when v(xh.hold)=$&half td=14u fall=1
let after_big = (time gt t_big_off + 10n) * (time lt 15.5u)
let after_big_peak = vecmax(v(xh.hold) * after_big)
let negative_holds = (after_peak gt half) + (after_big_peak gt half)
echo "negative_holds = $&negative_holds"
* nothing holds with en low
let off = (time ge 16.1u)
let disabled_peak = vecmax(v(xh.hold) * off)
let disabled_holds = disabled_peak gt half
echo "disabled_holds = $&disabled_holds"
let false_holds = comparator_alone_holds + negative_holds + disabled_holds
echo "false_holds = $&false_holds"
.endc
.end
