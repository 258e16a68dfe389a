ec_csa bench: 5 pF detector, pulses of 4 to 500 fC, loop gain at 5 pF
vdd vdd 0 {vdd}
vblock vdd vddcsa 0
vpins vdd vddpins 0
iib1 vddpins ib1 10u
iib2 vddpins ib2 10u
iibsf vddpins ibsf 10u
xcsa in out out replica ib1 ib2 ibsf vddcsa 0 ec_csa

* detector and charge, triangles 2 ns wide every 200 ns
cdet in 0 5p
iq 0 in pwl(0 0 50n 0 51n 4u 52n 0
+ 250n 0 251n 100u 252n 0
+ 450n 0 451n 150u 452n 0
+ 650n 0 651n 200u 652n 0
+ 850n 0 851n 300u 852n 0
+ 1050n 0 1051n 400u 1052n 0
+ 1250n 0 1251n 500u 1252n 0
+ 1450n 0 1451n -100u 1452n 0)

* next stage: rin to the shaper's summing node, held at the output level
xrin out sum 0 sky130_fd_pr__res_high_po w=0.69 l=13.5
vsum sum 0 0.6
cwire out 0 0.3p

* measurement filter, not a circuit: one ideal 12 ns rc after a buffer,
* so that with rf cf it forms the channel's cr-rc shape
eshape shapein 0 out 0 1
rshape shapein shaped 12k noisy=0
cshape shaped 0 1p

* baseline replica, drawn in the cell: fed 37.4 uA as the bias generator does
ireplica vdd replica 37.4u

* loop gain injections, idle in the transient
iacin 0 in dc 0 ac 0
iacout 0 out dc 0 ac 0

.control
save v(out) v(in) v(shaped) v(replica) v(vdd) v(xcsa.hi) v(ib1) v(ib2) v(ibsf) i(vblock) i(vpins)
save @m.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op
let vrest = v(out)
alter vsum dc = vrest
op
let out_dc = v(out)
let i_vdd_ua = 1e6*i(vblock)
let i_pins_ua = 1e6*i(vpins)
* room under xm4 at the rest point, and below vdd at the bias pins (at least 0.45 V)
let load_room_v = v(vdd) - v(xcsa.hi)
let pin_top = v(ib1)
if v(ib2) > pin_top
  let pin_top = v(ib2)
end
if v(ibsf) > pin_top
  let pin_top = v(ibsf)
end
let pin_room_v = v(vdd) - pin_top
let replica_offset_mv = 1e3*(v(out) - v(replica))
print out_dc i_vdd_ua i_pins_ua replica_offset_mv load_room_v pin_room_v
* headroom of the cascoded load at rest: |vds| - |vdsat| of both devices
let m1_gm_id = @m.xcsa.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xcsa.xm1.msky130_fd_pr__nfet_01v8[id]
let m4_room_rest_mv = 1e3*(abs(@m.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m5_room_rest_mv = 1e3*(abs(@m.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print m1_gm_id m4_room_rest_mv m5_room_rest_mv

tran 20p 1.75u
set tran_plot = $curplot
* baseline 1 ns before each pulse; out minimum within 40 ns, filtered peak within 80 ns
meas tran base4 find v(out) at=49n
meas tran low4 min v(out) from=50n to=90n
meas tran sbase4 find v(shaped) at=49n
meas tran slow4 min v(shaped) from=50n to=130n
meas tran base100 find v(out) at=249n
meas tran low100 min v(out) from=250n to=290n
meas tran sbase100 find v(shaped) at=249n
meas tran slow100 min v(shaped) from=250n to=330n
meas tran base150 find v(out) at=449n
meas tran low150 min v(out) from=450n to=490n
meas tran sbase150 find v(shaped) at=449n
meas tran slow150 min v(shaped) from=450n to=530n
meas tran base200 find v(out) at=649n
meas tran low200 min v(out) from=650n to=690n
meas tran sbase200 find v(shaped) at=649n
meas tran slow200 min v(shaped) from=650n to=730n
meas tran base300 find v(out) at=849n
meas tran low300 min v(out) from=850n to=890n
meas tran sbase300 find v(shaped) at=849n
meas tran slow300 min v(shaped) from=850n to=930n
meas tran base400 find v(out) at=1049n
meas tran low400 min v(out) from=1050n to=1090n
meas tran sbase400 find v(shaped) at=1049n
meas tran slow400 min v(shaped) from=1050n to=1130n
meas tran base500 find v(out) at=1249n
meas tran low500 min v(out) from=1250n to=1290n
meas tran sbase500 find v(shaped) at=1249n
meas tran slow500 min v(shaped) from=1250n to=1330n
let step4 = base4 - low4
let step100 = base100 - low100
let gain_mv_fc = 1e3*step4/4
let gain_100fc_mv_fc = 1e3*step100/100
let out_min_v = low100
let step_ratio_100 = step100/(25*step4)
let shaped4 = sbase4 - slow4
let shaped_ratio_100 = (sbase100 - slow100)/(25*shaped4)
* rise and decay of the 4 fC step
let lev10 = base4 - 0.1*step4
let lev90 = base4 - 0.9*step4
let lev50 = base4 - 0.5*step4
let lev18 = base4 - 0.184*step4
meas tran t10 when v(out)=lev10 fall=1 from=50n to=60n
meas tran t90 when v(out)=lev90 fall=1 from=50n to=60n
meas tran t50 when v(out)=lev50 rise=1 from=53n to=120n
meas tran t18 when v(out)=lev18 rise=1 from=53n to=150n
let rise_ns = 1e9*(t90 - t10)
* from half height to 0.184 of it is one time constant
let tau_ns = 1e9*(t18 - t50)
* linearity against 4 fC: first charge 5 % short, on the out steps and on the filtered peaks
let charges = vector(7)
let ratios = vector(7)
let shaped_ratios = vector(7)
let charges[0] = 4
let ratios[0] = (base4 - low4)/(1*step4)
let shaped_ratios[0] = (sbase4 - slow4)/(1*shaped4)
let charges[1] = 100
let ratios[1] = (base100 - low100)/(25*step4)
let shaped_ratios[1] = (sbase100 - slow100)/(25*shaped4)
let charges[2] = 150
let ratios[2] = (base150 - low150)/(37.5*step4)
let shaped_ratios[2] = (sbase150 - slow150)/(37.5*shaped4)
let charges[3] = 200
let ratios[3] = (base200 - low200)/(50*step4)
let shaped_ratios[3] = (sbase200 - slow200)/(50*shaped4)
let charges[4] = 300
let ratios[4] = (base300 - low300)/(75*step4)
let shaped_ratios[4] = (sbase300 - slow300)/(75*shaped4)
let charges[5] = 400
let ratios[5] = (base400 - low400)/(100*step4)
let shaped_ratios[5] = (sbase400 - slow400)/(100*shaped4)
let charges[6] = 500
let ratios[6] = (base500 - low500)/(125*step4)
let shaped_ratios[6] = (sbase500 - slow500)/(125*shaped4)
let csa_linear_fc = 500
let shaped_linear_fc = 500
let k = 6
while k > 0
  if ratios[k] < 0.95
    if ratios[k-1] >= 0.95
      let csa_linear_fc = charges[k-1] + (charges[k]-charges[k-1])*(ratios[k-1]-0.95)/(ratios[k-1]-ratios[k])
    end
  end
  if shaped_ratios[k] < 0.95
    if shaped_ratios[k-1] >= 0.95
      let shaped_linear_fc = charges[k-1] + (charges[k]-charges[k-1])*(shaped_ratios[k-1]-0.95)/(shaped_ratios[k-1]-shaped_ratios[k])
    end
  end
  let k = k - 1
end
* output swing left beyond the 100 fC peak
let csa_room_mv = (csa_linear_fc - 100)*gain_mv_fc
print gain_mv_fc gain_100fc_mv_fc out_min_v rise_ns tau_ns
print step_ratio_100 shaped_ratio_100 csa_linear_fc shaped_linear_fc csa_room_mv
* the -100 fC pulse lifts hi: the load's headroom at its least, and out's step back
let r4 = 1e3*(abs(@m.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let r5 = 1e3*(abs(@m.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
meas tran m4_room_neg_mv min r4 from=1450n to=1600n
meas tran m5_room_neg_mv min r5 from=1450n to=1600n
meas tran hi_neg_v max v(xcsa.hi) from=1450n to=1600n
meas tran base_neg find v(out) at=1449n
meas tran high_neg max v(out) from=1450n to=1490n
let neg_ratio_100 = (high_neg - base_neg)/(25*step4)
print neg_ratio_100

* loop gain at 5 pF, closed loop, operating point unmoved:
* forward gain from an injection into in, return from an injection into out
alter @iacin[acmag] = 1
ac dec 40 1meg 3g
let forward = v(out)/v(in)
set forward_plot = $curplot
alter @iacin[acmag] = 0
alter @iacout[acmag] = 1
ac dec 40 1meg 3g
let loop = -{$forward_plot}.forward*(v(in)/v(out))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fcross when loop_db=0
meas ac phcross find loop_deg at=fcross
let csa_pm_deg = 180 + phcross
let csa_fc_mhz = fcross/1e6
print csa_pm_deg csa_fc_mhz

* noise after the filter, 5 pF at in; enc against the filtered 4 fC peak
save all
noise v(shaped) iacin dec 20 10k 3g
let enc_e = onoise_total/({$tran_plot}.shaped4/(4e-15/1.602e-19))
print enc_e
.endc
.end
