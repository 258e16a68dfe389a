wake-up under 100 fC pulses at 5 MHz, search, then a threshold staircase
.include blocks/ec_channel.sp
xch in vth vbl clk pd comp trim5 trim4 trim3 trim2 trim1 trim0 done frame vdd vss ec_channel
vss vss 0 0
vdd vdd 0 {vdd}

* power-down operating point, released at 1 us; clock 10 MHz; 1 ns edges through 100 ohm
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pds pd 100
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 100
* frame unused, held low
rframe frame vss 100

* detector 5 pF; 100 fC pulses at 5 MHz from pd release until 19.7 us, so the search runs
* under the detector's pulses; 10 fC at 20 us for the threshold generator
cdet in vss 5p
iwake 0 in pulse(0 100u 1.1u 1n 1n 1p 200n)
iwakes 0 in pulse(0 -100u 19.7u 1n 1n 1p 200n)
ical 0 in pwl(0 0 20u 0 20.001u 10u 20.002u 0)
* staircase from 21 us, one pulse every 250 ns: 0.5 fC, then 0.1 fC more each step up to 3.0 fC
* every corner written out, so each is a breakpoint: a behavioural source scaled by a stepped
* amplitude put up to 1.47 fC in for 1.0 fC
istair 0 in pwl(0 0
+ 21.000u 0 21.001u 0.5u 21.002u 0 21.250u 0 21.251u 0.6u 21.252u 0 21.500u 0 21.501u 0.7u 21.502u 0
+ 21.750u 0 21.751u 0.8u 21.752u 0 22.000u 0 22.001u 0.9u 22.002u 0 22.250u 0 22.251u 1.0u 22.252u 0
+ 22.500u 0 22.501u 1.1u 22.502u 0 22.750u 0 22.751u 1.2u 22.752u 0 23.000u 0 23.001u 1.3u 23.002u 0
+ 23.250u 0 23.251u 1.4u 23.252u 0 23.500u 0 23.501u 1.5u 23.502u 0 23.750u 0 23.751u 1.6u 23.752u 0
+ 24.000u 0 24.001u 1.7u 24.002u 0 24.250u 0 24.251u 1.8u 24.252u 0 24.500u 0 24.501u 1.9u 24.502u 0
+ 24.750u 0 24.751u 2.0u 24.752u 0 25.000u 0 25.001u 2.1u 25.002u 0 25.250u 0 25.251u 2.2u 25.252u 0
+ 25.500u 0 25.501u 2.3u 25.502u 0 25.750u 0 25.751u 2.4u 25.752u 0 26.000u 0 26.001u 2.5u 26.002u 0
+ 26.250u 0 26.251u 2.6u 26.252u 0 26.500u 0 26.501u 2.7u 26.502u 0 26.750u 0 26.751u 2.8u 26.752u 0
+ 27.000u 0 27.001u 2.9u 27.002u 0 27.250u 0 27.251u 3.0u 27.252u 0)

* threshold generator: vth = vbl + 2 fC x gain, the gain from the calibration pulse
bbase 0 base i = time < 19.99u ? 1m * (v(xch.sh_out) - v(base)) : 0
cbase base vss 1p
bpeak 0 peak i = time < 19.99u || (time < 20.1u && v(xch.sh_out) > v(peak)) ? 1m * (v(xch.sh_out) - v(peak)) : 0
cpeak peak vss 1p
bvth vths 0 v = v(vbl) + (time < 20.1u ? 2m : 0.2 * (v(peak) - v(base)))
rvth vths vth 1k

.control
save v(comp) v(xch.sh_out) v(done) v(peak) v(base) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* the step is capped at 5 ns, not at the 1 ns print step (as in the train bench)
tran 1n 27.6u 0 5n
wrdata staircase.dat v(comp) v(xch.sh_out) v(done) v(peak) v(base) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
