shaper with a csa-like source, pulse response and loop gain
.param vblv=0.61 q=4f cf=0.6p
xs inp sum out vbl cal ib vdd vss ec_shaper
vss vss 0 0
vdd vdd 0 {vdd}
ib vdd ib 10u
vbl vbl 0 {vblv}
vcal cal 0 0
* csa output: a fall of q/cf with 1 ns rise, 12 ns decay, through its 30 ohm output
bcsa inps 0 v = {vblv} - (time > 10n ? {q/cf}*(1-exp(-(time-10n)/0.5n))*exp(-(time-10n)/12n) : 0)
rcsa inps inp 30
* next stages: comparator, buffer and wire
cload out vss 0.4p
.control
op
let off = v(out)-v(vbl)
echo "out_offset_mv = $&off"
let idd = -i(vdd)*1e6
echo "i_vdd_ua = $&idd"
tran 0.05n 120n
meas tran vi find v(inp) at=14n
echo "vinp = $&vi"
meas tran base find v(out) at=9n
meas tran peak max v(out) from=10n to=80n
let dv = deriv(v(out))
meas tran tpk when dv=0 fall=1 from=11n
let gain = (peak-base)/4*1000
let tp = (tpk-10n)*1e9
echo "gain_mv_fc_4 = $&gain"
echo "peaking_ns = $&tp"
alterparam q=100f
reset
tran 0.05n 120n
meas tran vi find v(inp) at=14n
echo "vinp = $&vi"
meas tran base2 find v(out) at=9n
meas tran peak2 max v(out) from=10n to=80n
let gain2 = (peak2-base2)/100*1000
echo "gain_mv_fc_100 = $&gain2"
.endc
.end
