loop gain of the csa, shaper, buffer and baseline loops, counting configuration
xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp vdd vss ec_bias
xcsa in csa_out csa_on rep ib_csa1 ib_csa2 ib_csasf vdd vss ec_csa
xshaper csa_out sum sh_out vbl cal ib_shaper vdd vss ec_shaper
xcomparator sh_out vth vbl cal trp trn comp ib_comparator vdd vss ec_comparator
xdac t0 t1 t2 t3 t4 t5 cal trp trn ib_dac vdd vss ec_trim_dac
xhold sh_out csa_out comp en blh_in ib_buffer vdd vss ec_blh_hold
xbuffer blh_in blh blh_on vblp acq park ib_buffer vdd vss ec_blh_buffer
* the csa's and the buffer's loops are broken at their cells' loop ports: 0 V between the
* follower's output and the fed-back node, and a current injection at the latter
vprobe_csa csa_on csa_out 0
vprobe_buf blh_on blh 0
* baseline loop broken between the buffer and the transconductor
vbreak blh blh_gm 0
xgm blh_gm vbl sum park ib_gm vdd vss ec_blh_gm
vss vss 0 0
vdd vdd 0 {vdd}

* detector and wire loads as in the channel
cdet in vss 5p
cw_csa csa_out vss 0.15p
cw_sh sh_out vss 0.25p
cw_blh blh_gm vss 0.05p
cw_vbl vbl vss 0.3p

* counting state: bias on, cal low, park and acq low, code 32, vth 2 mV over vbl
vpd pd 0 0
vcal cal 0 0
vpark park 0 0
vacq acq 0 0
ven en 0 {vdd}
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
* vth 2 mV over vbl (an e-source written 'vbl 0 1 0.002' put it 0.43 V over)
vvth vth vbl 2m

* current injections, one for each break
icsa 0 csa_out dc 0 ac 0
ish 0 xshaper.ob dc 0 ac 0
ibuf 0 blh dc 0 ac 0
iblh 0 blh_gm dc 0 ac 0

.control
save v(vbl) v(sh_out) v(csa_on) v(csa_out) i(vprobe_csa) v(xshaper.oa) v(xshaper.ob) i(v.xshaper.vprobe) v(blh_on) v(blh) i(vprobe_buf) v(blh_gm) i(vbreak)
op
let offset = 1000 * (v(sh_out) - v(vbl))
echo "baseline_offset_mv = $&offset"

* each loop alone: a 1 V run and a 1 A run
alter @vprobe_csa[acmag] = 1
ac dec 20 100 3g
wrdata csa_v.dat v(csa_on) v(csa_out)
alter @vprobe_csa[acmag] = 0
alter @icsa[acmag] = 1
ac dec 20 100 3g
wrdata csa_i.dat i(vprobe_csa)
alter @icsa[acmag] = 0

alter @v.xshaper.vprobe[acmag] = 1
ac dec 20 100 3g
wrdata shaper_v.dat v(xshaper.oa) v(xshaper.ob)
alter @v.xshaper.vprobe[acmag] = 0
alter @ish[acmag] = 1
ac dec 20 100 3g
wrdata shaper_i.dat i(v.xshaper.vprobe)
alter @ish[acmag] = 0

alter @vprobe_buf[acmag] = 1
ac dec 20 100 3g
wrdata buffer_v.dat v(blh_on) v(blh)
alter @vprobe_buf[acmag] = 0
alter @ibuf[acmag] = 1
ac dec 20 100 3g
wrdata buffer_i.dat i(vprobe_buf)
alter @ibuf[acmag] = 0

alter @vbreak[acmag] = 1
ac dec 20 100 3g
wrdata blh_v.dat v(blh) v(blh_gm)
alter @vbreak[acmag] = 0
alter @iblh[acmag] = 1
ac dec 20 100 3g
wrdata blh_i.dat i(vbreak)
alter @iblh[acmag] = 0
.endc
.end
