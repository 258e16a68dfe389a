baseline holder buffer under 100 fC pulses at 5 MHz, loop open: climb per pulse
xb in out out vblp acq park ib vdd vss ec_blh_buffer
vss vss 0 0
vdd vdd 0 {vdd}
ib vdd ib 10u
vblp vblp 0 {vbl}
vacq acq 0 0
vpark park 0 0
.param vbl=0.61 amp=0.1 tau=12n count=20
* cr-rc pulses of 100 mV every 200 ns from 2 us
vsaw saw 0 pulse(0 200n 2u 200n 1p 1p 200n)
bin ins 0 v = {vbl} + (time > 2u && time < 2u + {count} * 200n ? {amp} * v(saw) / {tau} * exp(1 - v(saw) / {tau}) : 0)
rin ins in 100
rsaw saw 0 1meg
.control
tran 1n 6u
meas tran v0 find v(out) at=1.99u
meas tran v1 find v(out) at=5.99u
let climb = (v1 - v0) / 20 * 1000
echo "climb_per_pulse_mv = $&climb"
* the same with the up-slew unit switched off (cap equal to the sink): what is left is the charge
* dumped when the cap engages and the gain stage's overload recovery. where the cap then falls
* below the sink (ss) c_l leaves its rest level and this figure means nothing
alter @m.xb.xmdq8.msky130_fd_pr__nfet_01v8[delvto] = 1.5
tran 1n 6u
meas tran w0 find v(out) at=1.99u
meas tran w1 find v(out) at=5.99u
let climb_off = (w1 - w0) / 20 * 1000
echo "climb_no_up_slew_mv = $&climb_off"
* one negative 100 mV pulse: the area of the buffer's dip below its rest, which the loop turns
* into a baseline lift
alterparam amp = -0.1
alterparam count = 1
reset
tran 1n 6u
meas tran r0 find v(out) at=1.99u
let dip = (r0 - v(out)) * (time gt 2u)
meas tran area integ dip from=2u to=6u
let area_mv_us = area * 1e9
echo "dip_area_mv_us = $&area_mv_us"
.endc
.end
