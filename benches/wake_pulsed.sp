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
vtri tri 0 pulse(0 1 21u 1n 1n 1p 250n)
bstair 0 in i = v(tri) * (0.5u + 0.1u * floor((time - 20.95u) / 250n))
rtri tri 0 1meg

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
