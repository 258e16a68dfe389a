baseline holder buffer behind the track-and-hold, hold off: climb per pulse against charge
xh in trig comp en blh_in ib vdd vss ec_blh_hold
xb blh_in blh blh vblp acq park ib vdd vss ec_blh_buffer
vss vss 0 0
vdd vdd 0 {vdd}
* the buffer's bias line, shared with the hold as in the channel
ib vdd ib 10u
vblp vblp 0 {vbl}
vacq acq 0 0
vpark park 0 0
* en low: the switch tracks, and no trigger or comparator edge reaches it
ven en 0 0
vcomp comp 0 0
vtrig trig 0 {vbl}

* shaper output: one cr-rc pulse every 3 us from 3 us, through the output filter's 1.1 k. its
* peak (gain_mv_fc) and area (tau) are the channel's 4 fC pulse at the corner, set by the
* configuration's corners; the defaults are typical's
.param vbl=0.61 gain_mv_fc=1.068 tau=11.7n
* charges in fC, one a pulse; the buffer is back at rest within 1.5 us of each
.param q1=0.25 q2=0.5 q3=1 q4=2 q5=3 q6=4 q7=5 q8=6
.param q9=8 q10=10 q11=12 q12=15 q13=20 q14=25 q15=30
.csparam q1 = {q1}
.csparam q2 = {q2}
.csparam q3 = {q3}
.csparam q4 = {q4}
.csparam q5 = {q5}
.csparam q6 = {q6}
.csparam q7 = {q7}
.csparam q8 = {q8}
.csparam q9 = {q9}
.csparam q10 = {q10}
.csparam q11 = {q11}
.csparam q12 = {q12}
.csparam q13 = {q13}
.csparam q14 = {q14}
.csparam q15 = {q15}
vsaw saw 0 pulse(0 3u 3u 3u 1p 1p 3u)
rsaw saw 0 1meg
vamp amp 0 pwl(0 0 3u 0 3.000001u {q1} 6u {q1} 6.000001u {q2} 9u {q2} 9.000001u {q3}
+ 12u {q3} 12.000001u {q4} 15u {q4} 15.000001u {q5} 18u {q5} 18.000001u {q6} 21u {q6} 21.000001u {q7}
+ 24u {q7} 24.000001u {q8} 27u {q8} 27.000001u {q9} 30u {q9} 30.000001u {q10} 33u {q10} 33.000001u {q11}
+ 36u {q11} 36.000001u {q12} 39u {q12} 39.000001u {q13} 42u {q13} 42.000001u {q14} 45u {q14} 45.000001u {q15})
ramp amp 0 1meg
bin ins 0 v = {vbl} + v(amp) * {gain_mv_fc} * 1m * v(saw) / {tau} * exp(1 - v(saw) / {tau})
rin ins in 1.1k

.control
save v(blh_in) v(blh)
tran 1n 48u 0 2n
wrdata hold_linear.dat v(blh_in) v(blh)
echo "$&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&q7 $&q8 $&q9 $&q10 $&q11 $&q12 $&q13 $&q14 $&q15" > charges.dat
.endc
.end
