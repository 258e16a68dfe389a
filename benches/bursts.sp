channel after a real wake-up: one 5 MHz burst of one amplitude, then ten 4 fC pulses
.include blocks/ec_channel.sp
xch in vth vbl clk pd comp trim5 trim4 trim3 trim2 trim1 trim0 done frame vdd vss ec_channel
vss vss 0 0
vdd vdd 0 {vdd}

* burst charge and length; each amplitude is its own run
.param burst_fc = 8
.param burst_count = 30
.param burst_start = 22u
.param after_start = {burst_start + burst_count * 200n}
.csparam burst_fc = {burst_fc}
.csparam burst_count = {burst_count}
.csparam burst_start = {burst_start}

* detector: 5 pF, triangular current pulses 2 ns wide (peak current = q / 1 ns)
cdet in vss 5p
* the burst from 22 us, then ten 4 fC pulses from 200 ns after its last pulse
ib1 0 in pulse(0 {burst_fc * 1u} {burst_start} 1n 1n 1p 200n)
ib1s 0 in pulse(0 {-burst_fc * 1u} {after_start} 1n 1n 1p 200n)
ic1 0 in pulse(0 4u {after_start} 1n 1n 1p 200n)
ic1s 0 in pulse(0 -4u {after_start + 2u} 1n 1n 1p 200n)
* 10 fC calibration pulse for the threshold generator
ical 0 in pwl(0 0 20u 0 20.001u 10u 20.002u 0)

* clock 10 MHz and power-down release at 1 us, 1 ns edges through 100 ohm
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pds pd 100
* frame unused, held low
rframe frame vss 100

* threshold generator: vth = vbl + 2 fC x gain, the gain from the calibration pulse
bbase 0 base i = time < 19.99u ? 1m * (v(xch.sh_out) - v(base)) : 0
cbase base vss 1p
bpeak 0 peak i = time < 19.99u || (time < 20.1u && v(xch.sh_out) > v(peak)) ? 1m * (v(xch.sh_out) - v(peak)) : 0
cpeak peak vss 1p
bvth vths 0 v = v(vbl) + (time < 20.1u ? 2m : 0.2 * (v(peak) - v(base)))
rvth vths vth 1k

.control
save v(comp) v(xch.sh_out) v(done) v(peak) v(base)
* step capped at 5 ns, as in the train bench
let stop = burst_start + burst_count * 200n + 2.1u
tran 1n $&stop 0 5n
wrdata bursts.dat v(comp) v(xch.sh_out) v(done) v(peak) v(base)
echo "$&burst_fc $&burst_count $&burst_start" > burst.dat
.endc
.end
