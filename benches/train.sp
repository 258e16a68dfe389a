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

* event counter: frame over one clk edge before the first train (21.05 us) and one 450 ns after
* the last pulse (89.35 us); the count is read at the end
vframe frames 0 pwl(0 0 21u 0 21.001u {vdd} 21.1u {vdd} 21.101u 0 89.3u 0 89.301u {vdd} 89.4u {vdd} 89.401u 0)
rframe frames frame 100

* threshold generator: vth = vbl + 2 fC x gain, the gain from the calibration pulse
bbase 0 base i = time < 19.99u ? 1m * (v(xch.sh_out) - v(base)) : 0
cbase base vss 1p
bpeak 0 peak i = time < 19.99u || (time < 20.1u && v(xch.sh_out) > v(peak)) ? 1m * (v(xch.sh_out) - v(peak)) : 0
cpeak peak vss 1p
bvth vths 0 v = v(vbl) + (time < 20.1u ? 2m : 0.2 * (v(peak) - v(base)))
rvth vths vth 1k

.control
save v(comp) v(xch.sh_out) v(vdd) i(vdd) v(done) v(peak) v(base) v(vbl) v(frame)
save v(xch.count15) v(xch.count14) v(xch.count13) v(xch.count12) v(xch.count11) v(xch.count10) v(xch.count9) v(xch.count8)
save v(xch.count7) v(xch.count6) v(xch.count5) v(xch.count4) v(xch.count3) v(xch.count2) v(xch.count1) v(xch.count0)
* the step is capped at 5 ns, not at the 1 ns print step: the sources' corners are breakpoints, and
* counts and baselines agreed within 0.01 mV over the wake and the 4 fC train (tt, extracted core)
tran 1n 89.5u 0 5n
wrdata train.dat v(comp) v(xch.sh_out) v(done) v(peak) v(base) v(vbl) v(frame)
* count bits at the end of the run, in volts, most significant first
let last = length(time) - 1
let count_bits = vector(16)
let count_bits[0] = v(xch.count15)[last]
let count_bits[1] = v(xch.count14)[last]
let count_bits[2] = v(xch.count13)[last]
let count_bits[3] = v(xch.count12)[last]
let count_bits[4] = v(xch.count11)[last]
let count_bits[5] = v(xch.count10)[last]
let count_bits[6] = v(xch.count9)[last]
let count_bits[7] = v(xch.count8)[last]
let count_bits[8] = v(xch.count7)[last]
let count_bits[9] = v(xch.count6)[last]
let count_bits[10] = v(xch.count5)[last]
let count_bits[11] = v(xch.count4)[last]
let count_bits[12] = v(xch.count3)[last]
let count_bits[13] = v(xch.count2)[last]
let count_bits[14] = v(xch.count1)[last]
let count_bits[15] = v(xch.count0)[last]
echo $&count_bits > counter.dat
let p = -v(vdd) * i(vdd)
meas tran power avg p from=47u to=66.8u
let power_mw = power * 1000
echo "power_mw = $&power_mw"
.endc
.end
