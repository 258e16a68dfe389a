ec_ctrl co-simulation through d_cosim and verilator
.param vdd=1.8
.param trip=37.4

* clock, power-down, frame held low and threshold reference
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
vpower_down pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpower_down pd_source pd 50
rframe frame 0 50
vhalf half 0 {vdd/2}
vtrip trip_level 0 {trip}

* comparator tripping at code {trip}
* comp is high while the code is below the trip: the search must keep the bit.
bcode code 0 v = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}
bcomparator comp_source 0 v = {vdd} * (0.5 + 0.5*tanh(20*({trip} - v(code))))
rcomparator comp_source comp 50

* bridges
* one threshold band from vdd/3 to 2vdd/3; levels inside it reach the logic as
* unknown, which the verilator model ignores, so the band acts as hysteresis.
.model logic_input adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=200p fall_delay=200p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model control_logic d_cosim simulation="build/cosim/ec_ctrl_cosim.so" delay=200p

* logic
* d_cosim takes a vector most significant bit first: din = {frame, comp, pd, clk} and
* dout = {count[15:0], done, cal, acq, park, trim[5:0]}; the count is left unconnected here.
ainputs [frame comp pd clk] [frame_logic comp_logic pd_logic clk_logic] logic_input
acontrol [frame_logic comp_logic pd_logic clk_logic]
+ [count15_logic count14_logic count13_logic count12_logic count11_logic count10_logic count9_logic count8_logic
+ count7_logic count6_logic count5_logic count4_logic count3_logic count2_logic count1_logic count0_logic
+ done_logic cal_logic acq_logic park_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic]
+ control_logic
aoutputs [done_logic cal_logic acq_logic park_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic]
+ [done cal acq park trim5 trim4 trim3 trim2 trim1 trim0] logic_output

.control
save done cal acq park trim5 trim4 trim3 trim2 trim1 trim0 half trip_level
tran 10n 20u

* sequence edges after the release of pd at 1 us
meas tran park_fall_time when v(park)=v(half) fall=1
meas tran acq_fall_time when v(acq)=v(half) fall=1
meas tran cal_fall_time when v(cal)=v(half) fall=1
meas tran done_rise_time when v(done)=v(half) rise=1

* code at the end of the run
meas tran trim5_end find v(trim5) at=20u
meas tran trim4_end find v(trim4) at=20u
meas tran trim3_end find v(trim3) at=20u
meas tran trim2_end find v(trim2) at=20u
meas tran trim1_end find v(trim1) at=20u
meas tran trim0_end find v(trim0) at=20u
meas tran half_level find v(half) at=20u
meas tran trip_value find v(trip_level) at=20u

let t_park_us = (park_fall_time - 1u) * 1e6
let t_acq_us = (acq_fall_time - 1u) * 1e6
let t_cal_us = (cal_fall_time - 1u) * 1e6
let t_done_us = (done_rise_time - 1u) * 1e6
let trim_final = 32*(trim5_end gt half_level) + 16*(trim4_end gt half_level) + 8*(trim3_end gt half_level) + 4*(trim2_end gt half_level) + 2*(trim1_end gt half_level) + (trim0_end gt half_level)

* first clk edge after release at 1.05 us, two release flops, then 178 cycles
* the search ends on the highest code below the trip
let t_done_expected = 0.05 + 0.2 + 17.8
let trim_expected = floor(trip_value)
let cosim_ok = (abs(t_done_us - t_done_expected) lt 0.01) and (trim_final eq trim_expected)
print t_park_us t_acq_us t_cal_us t_done_us trim_final cosim_ok
.endc
.end
