noise of the csa, shaper and baseline holder at 5 pF, and a lone res_high_po against 4kTR
xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp vdd vss ec_bias
xcsa in csa_out csa_out rep ib_csa1 ib_csa2 ib_csasf vdd vss ec_csa
xshaper csa_out sum sh_out vbl cal ib_shaper vdd vss ec_shaper
xcomparator sh_out vth vbl cal trp trn comp ib_comparator vdd vss ec_comparator
xdac t0 t1 t2 t3 t4 t5 cal trp trn ib_dac vdd vss ec_trim_dac
xhold sh_out csa_out comp en blh_in ib_buffer vdd vss ec_blh_hold
xbuffer blh_in blh blh vblp acq park ib_buffer vdd vss ec_blh_buffer
xgm blh vbl sum park ib_gm vdd vss ec_blh_gm
vss vss 0 0
vdd vdd 0 {vdd}

* detector 5 pF; a 4 fC pulse at 10 ns for the gain, and the noise analysis's input
* the noise is read against vbl, since vth stands on vbl and the comparator sees only the difference
cdet in vss 5p
iq 0 in dc 0 ac 1 pwl(0 0 10n 0 11n 4u 12n 0)
cw_csa csa_out vss 0.15p
cw_sh sh_out vss 0.25p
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

* lone resistor: 1 uA for its value, then its noise
xrn rn vss vss sky130_fd_pr__res_high_po w=1 l=60
irn 0 rn dc 1u ac 0

.control
op
let rvalue = v(rn) / 1u
echo "resistor_ohm = $&rvalue"
echo $&rvalue > resistor_ohm.txt
tran 0.2n 120n
wrdata noise_pulse.dat v(sh_out)
noise v(sh_out,vbl) iq dec 40 1k 2g
setplot noise1
wrdata noise_out.dat onoise_spectrum
noise v(rn) irn lin 2 1k 2k
setplot noise3
wrdata noise_res.dat onoise_spectrum
.endc
.end
