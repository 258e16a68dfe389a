baseline holder buffer: offset, slew rates, small-signal bandwidth
xb in out out vblp acq park ib vdd vss ec_blh_buffer
vss vss 0 0
vdd vdd 0 {vdd}
ib vdd ib 10u
vblp vblp 0 {vbl}
vacq acq 0 0
vpark park 0 0
.param vbl=0.61
* input: baseline, a 1 mV step, then a 100 mV plateau up and back down
vin ins 0 pwl(0 {vbl} 20u {vbl} 20.01u {vbl+0.001} 40u {vbl+0.001} 40.01u {vbl+0.1} 46u {vbl+0.1} 46.01u {vbl} 60u {vbl})
rin ins in 100
.control
op
let off = (v(out)-v(in))*1000
echo "offset_mv = $&off"
let idd = -i(vdd)*1e6
echo "i_vdd_ua = $&idd"
tran 10n 60u
meas tran v1 find v(out) at=41u
meas tran v2 find v(out) at=43u
let up = (v2-v1)/2
echo "slew_up_v_us = $&up"
meas tran v3 find v(out) at=46.2u
meas tran v4 find v(out) at=46.7u
let dn = (v3-v4)/0.5
echo "slew_down_v_us = $&dn"
meas tran vb find v(out) at=19.9u
meas tran s63 when v(out)=vb+0.000632 cross=1 from=20u
let tau = (s63-20.01e-6)*1e6
let f3 = 1/(2*3.14159*tau)*1000
echo "bandwidth_khz = $&f3"

.endc
.end
