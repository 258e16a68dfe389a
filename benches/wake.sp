wake-up from power-down, search, then a threshold staircase (wake and mc)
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

* detector 5 pF; 10 fC at 20 us for the threshold generator
cdet in vss 5p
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

* trim step: a second comparator and dac at this corner, searching mode, input ramped 100 mV
* across vbl at code 0 (12 to 15 us) and code 63 (15 to 18 us), wider than the range and the
* fixture's own offset
bstepref sref 0 v = v(vbl)
rstepref sref fref 1k
bstepin sin 0 v = v(vbl) + (time < 15u ? 50m * (time - 13.5u) / 1.5u : 50m * (time - 16.5u) / 1.5u)
rstepin sin fin 200
bstepdiff fdiff 0 v = v(fin) - v(fref)
vfcode fcode 0 pwl(0 0 15u 0 15.001u {vdd})
ifib vdd fibc 10u
ifid vdd fibd 10u
xfcomp fin fref fref vdd ftrp ftrn fout fibc vdd vss ec_comparator
xfdac fcode fcode fcode fcode fcode fcode vdd ftrp ftrn fibd vdd vss ec_trim_dac
cfout fout vss 20f

.control
save v(comp) v(xch.sh_out) v(done) v(peak) v(base) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(fout) v(fdiff)
* the step is capped at 10 ns, not at the 1 ns print step: on one mc sample at ss (extracted core) the
* code, the offset and the step matched the 5 ns cap, the baselines within 2 uV, in three quarters
* of the time; a 20 ns cap moved the offset by one step of the staircase
tran 1n 27.6u 0 10n
wrdata staircase.dat v(comp) v(xch.sh_out) v(done) v(peak) v(base) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(fout) v(fdiff)
.endc
.end
