ec_csa alone: loop gain at a 5 pF detector, and the 4 fC step at its output
vdd vdd 0 {vdd}
iib1 vdd ib1 10u
iib2 vdd ib2 10u
iibsf vdd ibsf 10u
* the loop is closed here: out and out_n on one net, as every instance ties them
xcsa in out out replica ib1 ib2 ibsf vdd 0 ec_csa

* detector, and 4 fC in a triangle 2 ns wide
cdet in 0 5p
iq 0 in pwl(0 0 50n 0 51n 4u 52n 0)

* next stage: rin to the shaper's summing node, held at the output level, and the wire
xrin out sum 0 sky130_fd_pr__res_high_po w=0.69 l=13.5
vsum sum 0 0.6
cwire out 0 0.3p

* baseline replica: fed 37.4 uA as the bias generator does
ireplica vdd replica 37.4u

* loop gain injections, idle in the transient
iacin 0 in dc 0 ac 0
iacout 0 out dc 0 ac 0

.control
save v(out) v(in)
op
let vrest = v(out)
alter vsum dc = vrest
op
let out_dc = v(out)
print out_dc

tran 20p 200n
* step: baseline 1 ns before the pulse, out's minimum within 40 ns
meas tran base4 find v(out) at=49n
meas tran low4 min v(out) from=50n to=90n
let gain_mv_fc = 1e3*(base4 - low4)/4
print gain_mv_fc

* loop gain at 5 pF, closed loop, operating point unmoved:
* forward gain from an injection into in, return from an injection into out
alter @iacin[acmag] = 1
ac dec 40 1meg 3g
let forward = v(out)/v(in)
set forward_plot = $curplot
alter @iacin[acmag] = 0
alter @iacout[acmag] = 1
ac dec 40 1meg 3g
let loop = -{$forward_plot}.forward*(v(in)/v(out))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fcross when loop_db=0
meas ac phcross find loop_deg at=fcross
let csa_pm_deg = 180 + phcross
let csa_fc_mhz = fcross/1e6
print csa_pm_deg csa_fc_mhz
.endc
.end
