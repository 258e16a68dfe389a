channel pulse response: gain, peaking time and the csa's room at 100 fC
.include blocks/ec_channel.sp
xch in vth vbl clk pd comp trim5 trim4 trim3 trim2 trim1 trim0 done frame vdd vss ec_channel
vss vss 0 0
vdd vdd 0 {vdd}

* detector: 5 pF; 4 fC at 21 us, 100 fC at 23 us, 1 pC at 25 us to find the csa's floor
cdet in vss 5p
iq 0 in pwl(0 0 21u 0 21.001u 4u 21.002u 0 23u 0 23.001u 100u 23.002u 0 25u 0 25.001u 1m 25.002u 0)

* clock and power-down release at 1 us, 1 ns edges through 100 ohm
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pds pd 100
* frame unused, held low
rframe frame vss 100
* threshold 2 mV over vbl: this bench counts nothing
bvth vths 0 v = v(vbl) + 2m
rvth vths vth 1k

.control
save v(xch.sh_out) v(xch.csa_out) v(xch.sum) v(vbl) v(done)
tran 0.5n 25.5u 0 1n
wrdata pulse.dat v(xch.sh_out) v(xch.csa_out) v(xch.sum) v(vbl) v(done)
.endc
.end
