channel counting 4 fC and 100 fC trains after a real wake-up
.include blocks/ec_channel.sp
xch in vth vbl clk pd comp trim5 trim4 trim3 trim2 trim1 trim0 done frame vdd vss ec_channel
vss vss 0 0
vdd vdd 0 {vdd}

* detector: 5 pF, triangular current pulses 2 ns wide (peak current = q / 1 ns)
cdet in vss 5p
* 4 fC x 100 at 5 MHz from 22 us; slot 50 carries one -100 fC pulse instead
ia1 0 in pulse(0 4u 22u 1n 1n 1p 200n)
ia1s 0 in pulse(0 -4u 32u 1n 1n 1p 200n)
ia2 0 in pulse(0 4u 32.2u 1n 1n 1p 200n)
ia2s 0 in pulse(0 -4u 42u 1n 1n 1p 200n)
ineg 0 in pwl(0 0 32u 0 32.001u -100u 32.002u 0)
* 100 fC x 100 at 5 MHz from 47 us, then ten 4 fC pulses from 200 ns after the last
ib1 0 in pulse(0 100u 47u 1n 1n 1p 200n)
ib1s 0 in pulse(0 -100u 67u 1n 1n 1p 200n)
ic1 0 in pulse(0 4u 67u 1n 1n 1p 200n)
ic1s 0 in pulse(0 -4u 69u 1n 1n 1p 200n)
* 100 fC x 100 at 10 MHz from 79 us
id1 0 in pulse(0 100u 79u 1n 1n 1p 100n)
id1s 0 in pulse(0 -100u 89u 1n 1n 1p 100n)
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
save v(comp) v(xch.sh_out) v(vdd) i(vdd) v(done) v(peak) v(base) v(vbl)
* the step is capped at 5 ns, not at the 1 ns print step: the sources' corners are breakpoints, and
* counts and baselines agreed within 0.01 mV over the wake and the 4 fC train (tt, extracted core)
tran 1n 89.4u 0 5n
wrdata train.dat v(comp) v(xch.sh_out) v(done) v(peak) v(base) v(vbl)
let p = -v(vdd) * i(vdd)
meas tran power avg p from=47u to=66.8u
let power_mw = power * 1000
echo "power_mw = $&power_mw"
.endc
.end
