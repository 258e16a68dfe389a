* in: shaper output; trig: csa output, which leads it by about 5 ns; comp: comparator output;
* en: counting (done); out: the buffer's input; ib: the buffer's bias line (1 uA a 1/2 nmos unit)
.subckt ec_blh_hold in trig comp en out ib vdd vss

* input inverters
xie1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xie2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xie3 enh enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xie4 enh enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xic1 cb comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xic2 cb comp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* bias: 1 uA nmos units from the buffer's line, one into a pmos diode for the pmos sources
xnb0 pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trigger: csa_out coupled onto a pmos at 2 uA, biased from a diode replica of itself, against a
* 3 uA load: it fires once csa_out falls about n u_t ln 1.5 at dc, 45 to 60 mV within a pulse.
* the cascode holds its drain where the replica's is, so channel-length modulation does not set
* the threshold
xnb1a gr ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1b gr ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr gr gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 M and 0.2 pF: about 0.5 us, so the undershoot after a -100 fC pulse is about 4 mV
xrb gr g vss sky130_fd_pr__res_high_po w=0.35 l=2000
xcc trig g sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpt pc g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc d vbc pc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode bias: 1 uA through two pmos diodes, about vdd - 1 V
xnb2 vbc ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 vbc vbc n1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1 d ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2 d ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl3 d ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tb low while triggered
xit1 tb d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xit2 tb d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* raw hold: the trigger starts it, the comparator only extends one already started
* raw = not (tb and (cb or hsb)): a pulse under the trigger's threshold is seen whole by the
* buffer, as without the hold, and not frozen near its peak when the comparator rises
xrp1 raw tb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrp2 raw cb rp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrp3 rp hsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrn1 raw tb rn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xrn2 rn cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xrn3 rn hsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* stretch: y falls at once when raw rises and charges at 1 uA when it falls; 32 fF to half the
* supply is about 30 ns
xps y1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsy1 y raw y1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsy2 y raw vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* hs high while holding: two inverters square up y's slow ramp
xih1 hs y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xih2 hs y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xih3 hsb hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xih4 hsb hs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* negative trigger: the same on a rise of csa_out, an nmos at 2 uA against a 3 uA pmos load, so a
* negative pulse is not followed down at the buffer's fast rate and climbed back at its slow one
xpn1 gn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 gn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr gn gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb2 gn g2 vss sky130_fd_pr__res_high_po w=0.35 l=2000
xcc2 trig g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xnt nc g2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc dn vbn nc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode bias: 1 uA through two nmos diodes, about 1.1 V, so nc sits near the replica's drain
xpn3 vbn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 vbn vbn nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1 dn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl2 dn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl3 dn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tnx high while triggered
xtnxn tnx dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xtnxp tnx dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* the negative trigger starts nothing within about 300 ns of a positive hold, since under 100 fC
* pulses its coupling follows csa_out's mean and csa_out then reads as a rise between pulses.
* w charges at 1 uA into 340 fF once the positive hold ends and falls at once while it is on
xpw w1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1 w hs w1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsw2 w hs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xcw w vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xiwn wb w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xiwp wb w vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xiqn qt wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xiqp qt wb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrnb1 rnb tnx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrnb2 rnb qt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrnb3 rnb tnx rnn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xrnb4 rnn qt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xrawnn rawn rnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xrawnp rawn rnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* negative stretch: the comparator does not see a negative pulse, so the hold lasts 100 ns after the
* trigger ends (110 fF at 1 uA), past the shaper's negative pulse (about 90 ns at 100 fC)
xpsn yn1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsyn1 yn rawn yn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsyn2 yn rawn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xcyn yn vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xhsnn hsn yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xhsnp hsn yn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* either hold: hab low while holding, ha its complement
xhab1 hab hs hp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xhab2 hp hsn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xhab3 hab hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xhab4 hab hsn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xhan ha hab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xhap ha hab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* bound: z charges at 1 uA while either stretched hold is on and falls at once when it ends; 450 fF
* to half the supply is about 400 ns, after which the hold is forced off until the stretch ends,
* so a comparator stuck high, or pulses closer than the hold (10 MHz), cannot freeze the baseline
* loop for longer
xpz z1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsz1 z hab z1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsz2 z hab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* lb low once the bound is reached
xil1 lb z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xil2 lb z vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* track = not (en and either hold and not bound); hold its complement
xtn1 track enh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xtn2 track ha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xtn3 track lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xtn4 track enh tn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.42 ps=3.42
xtn5 tn1 ha tn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.42 ps=3.42
xtn6 tn2 lb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.42 ps=3.42
xih5 hold track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xih6 hold track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* track-and-hold: 100 k into 0.4 pF with the buffer's input, a 45 ns low-pass (2.4 deg at the
* baseline loop's crossover); the shaper's output sees over 120 k at 5 MHz
xriso in a vss sky130_fd_pr__res_high_po w=0.35 l=100
* nmos switch (the shaper's output rests at 0.52 to 0.64 V, where a pmos would be off), a dummy on
* each side: closing, the switch draws its charge mostly from the held side, and both dummies give
* it back. the held side's dummy is 0.5 wide against 0.42 for the edges' unequal timing
xsn a track out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xdn out hold out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xda a hold a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
* 0.4 pF: four units of 7 by 7
xch0 out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xch1 out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xch2 out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xch3 out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends ec_blh_hold
