.subckt ec_channel in vth vbl clk pd comp trim5 trim4 trim3 trim2 trim1 trim0 done frame vdd vss

* bias and baseline reference
xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp vdd vss ec_bias

* signal path
xcsa in csa_out csa_out rep ib_csa1 ib_csa2 ib_csasf vdd vss ec_csa
xshaper csa_out sum sh_out vbl cal ib_shaper vdd vss ec_shaper
xcomparator sh_out vth vbl cal trp trn comp ib_comparator vdd vss ec_comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 cal trp trn ib_dac vdd vss ec_trim_dac

* baseline holder
xhold sh_out csa_out comp done blh_in ib_buffer vdd vss ec_blh_hold
xbuffer blh_in blh blh vblp acq park ib_buffer vdd vss ec_blh_buffer
xgm blh vbl sum park ib_gm vdd vss ec_blh_gm

* wake sequencer, offset search and event counter, co-simulated
ainputs [frame comp pd clk] [frame_d comp_d pd_d clk_d] ec_logic_in
actrl [frame_d comp_d pd_d clk_d]
+ [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ done_d cal_d acq_d park_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] ec_logic
aoutputs [done_d cal_d acq_d park_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done cal acq park trim5 trim4 trim3 trim2 trim1 trim0] ec_logic_out
acount [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [count15 count14 count13 count12 count11 count10 count9 count8
+ count7 count6 count5 count4 count3 count2 count1 count0] ec_logic_out
.model ec_logic_in adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=200p fall_delay=200p
.model ec_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model ec_logic d_cosim simulation="$ROOT/build/cosim/ec_ctrl_cosim.so" delay=200p

* estimated wire loads
cw_csa csa_out vss 0.15p
cw_sum sum vss 0.05p
cw_sh sh_out vss 0.25p
cw_blh blh vss 0.05p
cw_blhin blh_in vss 0.02p
cw_vbl vbl vss 0.3p
cw_vblp vblp vss 0.1p
cw_trp trp vss 0.05p
cw_trn trn vss 0.05p
cw_ib1 ib_csa1 vss 0.1p
cw_ib2 ib_csa2 vss 0.1p
cw_ib3 ib_csasf vss 0.1p
cw_ib4 ib_shaper vss 0.1p
cw_ib5 ib_buffer vss 0.1p
cw_ib6 ib_gm vss 0.1p
cw_ib7 ib_comparator vss 0.1p
cw_ib8 ib_dac vss 0.1p
.ends ec_channel
