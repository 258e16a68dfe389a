baseline holder transconductor: transconductance at the baseline loop's crossover
xgm in ref sum park ib vdd vss ec_blh_gm
vss vss 0 0
vdd vdd 0 {vdd}
ib vdd ib 10u
vpark park 0 0
vref ref 0 0.61
* the shaper's summing node, which its loop holds at vbl, with its wire load
vsum sum 0 0.61
cw_sum sum vss 0.05p

* dc servo: puts in where the output current is zero, open above 1 mHz
fservo 0 servo vsum 1
rservo servo 0 1meg
cservo servo 0 1k
ein in drive servo 0 -1
vdrive drive ref dc 0 ac 1

.control
save i(vsum) v(in) v(ref)
op
let offset = 1000 * (v(in) - v(ref))
echo "offset_mv = $&offset"
let idle = 1e9 * i(vsum)
echo "idle_na = $&idle"
ac lin 1 160k 160k
let gm = 1e6 * abs(i(vsum))
echo "gm_us = $&gm"
.endc
.end
