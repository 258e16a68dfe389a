.subckt ec_shaper inp sum out vbl cal ib vdd vss

* cal buffers: cal high opens rin from the csa and shorts it, so pulses during the search never
* reach the shaper; shorting rather than tying it to vbl draws nothing from vbl's filter
xmpc1 calb cal vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc1 calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpc2 calh calb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc2 calh calb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input switch: 35 ohm, 1 % of rin, inside the gain budget
xmsw inp calb rin_a vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=9.7 as=9.7 pd=46 ps=46
xmsp rin_a calh sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rin 6.75 k (3.7 k with cf 0.6 pf; the gain goes as rf/(rin csh), so rin follows rf), rsh 6.85 k, csh 1.46 p:
* tau2 = 10 ns. both are below the first cut (4 k, 12 ns):
* with the output filter the peaking time reached 26 ns at ss, 0 C, and rin wins back its gain
xrin rin_a sum vss sky130_fd_pr__res_high_po w=0.69 l=13.5
xrsh ob sum vss sky130_fd_pr__res_high_po w=0.69 l=13.41
xcsh ob sum sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* bias: 10 uA in, mirrored to a pmos rail
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 pbd ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 pbd pbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the rail is filtered: the diode's noise, multiplied 18 times into the tail, was 1/4 of the output's
xrpb pbd pb vss sky130_fd_pr__res_high_po w=0.35 l=100
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail 180 uA
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=9.7 as=9.7 pd=46 ps=46
* input pair, 90 uA each near weak inversion: gm about 2 mS for noise
* bodies on vdd: the body effect lifts the tail most where the supply is highest, so the pair
* keeps its drain-source room over the loads' v_gs at ff, 1.98 V, 85 C, where the bias is 1.6
* times nominal. with bodies on the tail the pair went into triode there (vds 0.2 V, vdsat 0.25 V),
* which cut the gain to 0.96 mV/fC and raised the enc to 1542 e-; a standard-vt pair mended ff
* but left the tail no room at ss, 1.62 V, 0 C (peaking 36 ns) (pulse and noise benches)
xmi1 d1 sum tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=19.3 as=19.3 pd=92 ps=92
xmi2 d2 vbl tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=19.3 as=19.3 pd=92 ps=92
* loads at 1.4 times the first cut's overdrive: their noise current was the largest in the channel
* at w/l = 24; lvt for the headroom: w/l = 6 left the pair in triode at ff, 85 C
xml1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=5.8 as=5.8 pd=28 ps=28
xml2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=5.8 as=5.8 pd=28 ps=28

* second stage, 100 uA: sources the 50 uA that rin draws at 100 fC
xmo oa d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2 nf=4 ad=6.8 as=6.8 pd=32 ps=32
xmol oa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=4.8 as=4.8 pd=24 ps=24
* miller compensation with nulling resistor
xrz d2 cz vss sky130_fd_pr__res_high_po w=0.69 l=2.44
xcc cz oa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* loop probe: 0 V, a wire except in the loop-gain bench, which injects through it
vprobe oa ob 0

* output filter, 1.76 ns outside the loop: cuts the OTA's noise above the shaping band,
* where the loop no longer shapes it, and the 1 ns edge spike of a negative charge
* 1.1 k and 1.6 pf, same time constant: the resistor's kt/c noise at the output halves (it was 5 %
* of the output noise power at 85 c with 2.2 k and 0.8 pf, noise bench)
xrf ob out vss sky130_fd_pr__res_high_po w=0.69 l=1.25
xcf out vss sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
.ends ec_shaper
