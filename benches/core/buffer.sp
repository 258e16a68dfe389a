baseline holder buffer alone: offset, and the up and down slew rates on c_l
* out_n and out tied as in every instance of the cell; a 100 mV step up, held until c_l has
* followed it at every corner (0.1 V at 0.005 V/us takes 20 us), then back down
xb in out out vblp acq park ib vdd vss ec_blh_buffer
vss vss 0 0
vdd vdd 0 {vdd}
ib vdd ib 10u
vblp vblp 0 {vbl}
vacq acq 0 0
vpark park 0 0
.param vbl=0.61
vin ins 0 pwl(0 {vbl} 2u {vbl} 2.01u {vbl+0.1} 24u {vbl+0.1} 24.01u {vbl} 27u {vbl})
rin ins in 100
.control
save v(in) v(out) i(vdd)
op
let off = (v(out) - v(in)) * 1000
echo "offset_mv = $&off"
let idd = -i(vdd) * 1e6
echo "i_vdd_ua = $&idd"
tran 10n 27u
* up: from 1 to 3 us after the step, at most a third of the way at 0.011 V/us
meas tran up_a find v(out) at=3u
meas tran up_b find v(out) at=5u
let up = (up_b - up_a) / 2
echo "slew_up_v_us = $&up"
* down: from 0.1 to 0.5 us after the fall. c_l stops near 0.69 V, short of the input, at every
* corner; from there the fall slows within 15 mV of the input, 0.9 us on at ff (schematic, ngspice)
meas tran dn_a find v(out) at=24.1u
meas tran dn_b find v(out) at=24.5u
let dn = (dn_a - dn_b) / 0.4
echo "slew_down_v_us = $&dn"
.endc
.end
