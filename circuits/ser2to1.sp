* ser2to1
.subckt ser2to1 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vdd vss

* buffer the clocks
Nbcap ck_a ck vdd vdd pmos_lvt l=20n nfin=2 $ small load on the bench clock
Nbcan ck_a ck vss vss nmos_lvt l=20n nfin=2 $ small load on the bench clock
Nbcbp ckp ck_a vdd vdd pmos_lvt l=20n nfin=5 $ drives about 40 fins of clock gates
Nbcbn ckp ck_a vss vss nmos_lvt l=20n nfin=5 $ drives about 40 fins of clock gates
Nbnap ckb_a ckb vdd vdd pmos_lvt l=20n nfin=2 $ small load on the bench clock
Nbnan ckb_a ckb vss vss nmos_lvt l=20n nfin=2 $ small load on the bench clock
Nbnbp ckn ckb_a vdd vdd pmos_lvt l=20n nfin=5 $ drives about 40 fins of clock gates
Nbnbn ckn ckb_a vss vss nmos_lvt l=20n nfin=5 $ drives about 40 fins of clock gates

* capture the byte on the falling edge of ck
* The flops have no keepers, so they need a running ck.
Nf0tin f0_m1 ckp d0 vss nmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf0tip f0_m1 ckn d0 vdd pmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf0imp f0_m2 f0_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf0imn f0_m2 f0_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf0ton f0_s1 ckn f0_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nf0top f0_s1 ckp f0_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nf0iqp s0 f0_s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf0iqn s0 f0_s1 vss vss nmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf1tin f1_m1 ckp d1 vss nmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf1tip f1_m1 ckn d1 vdd pmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf1imp f1_m2 f1_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf1imn f1_m2 f1_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf1ton f1_s1 ckn f1_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nf1top f1_s1 ckp f1_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nf1iqp s1 f1_s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf1iqn s1 f1_s1 vss vss nmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf2tin f2_m1 ckp d2 vss nmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf2tip f2_m1 ckn d2 vdd pmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf2imp f2_m2 f2_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf2imn f2_m2 f2_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf2ton f2_s1 ckn f2_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nf2top f2_s1 ckp f2_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nf2iqp s2 f2_s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf2iqn s2 f2_s1 vss vss nmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf3tin f3_m1 ckp d3 vss nmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf3tip f3_m1 ckn d3 vdd pmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf3imp f3_m2 f3_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf3imn f3_m2 f3_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf3ton f3_s1 ckn f3_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nf3top f3_s1 ckp f3_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nf3iqp s3 f3_s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf3iqn s3 f3_s1 vss vss nmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf4tin f4_m1 ckp d4 vss nmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf4tip f4_m1 ckn d4 vdd pmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf4imp f4_m2 f4_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf4imn f4_m2 f4_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf4ton f4_s1 ckn f4_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nf4top f4_s1 ckp f4_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nf4iqp s4 f4_s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf4iqn s4 f4_s1 vss vss nmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf5tin f5_m1 ckp d5 vss nmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf5tip f5_m1 ckn d5 vdd pmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf5imp f5_m2 f5_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf5imn f5_m2 f5_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf5ton f5_s1 ckn f5_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nf5top f5_s1 ckp f5_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nf5iqp s5 f5_s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf5iqn s5 f5_s1 vss vss nmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf6tin f6_m1 ckp d6 vss nmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf6tip f6_m1 ckn d6 vdd pmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf6imp f6_m2 f6_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf6imn f6_m2 f6_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf6ton f6_s1 ckn f6_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nf6top f6_s1 ckp f6_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nf6iqp s6 f6_s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf6iqn s6 f6_s1 vss vss nmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf7tin f7_m1 ckp d7 vss nmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf7tip f7_m1 ckn d7 vdd pmos_lvt l=20n nfin=1 $ min, data settles 4 UI early
Nf7imp f7_m2 f7_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf7imn f7_m2 f7_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one pass gate
Nf7ton f7_s1 ckn f7_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nf7top f7_s1 ckp f7_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nf7iqp s7 f7_s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate
Nf7iqn s7 f7_s1 vss vss nmos_lvt l=20n nfin=2 $ drives a mux input and a pass gate

* hold the second half through the next ck high phase
* The pass gates leave h4 to h7 floating on the mux gates while ck is low.
Nl4n h4 ckp s4 vss nmos_lvt l=20n nfin=1 $ min, loads only two mux gates
Nl4p h4 ckn s4 vdd pmos_lvt l=20n nfin=1 $ min, loads only two mux gates
Nl5n h5 ckp s5 vss nmos_lvt l=20n nfin=1 $ min, loads only two mux gates
Nl5p h5 ckn s5 vdd pmos_lvt l=20n nfin=1 $ min, loads only two mux gates
Nl6n h6 ckp s6 vss nmos_lvt l=20n nfin=1 $ min, loads only two mux gates
Nl6p h6 ckn s6 vdd pmos_lvt l=20n nfin=1 $ min, loads only two mux gates
Nl7n h7 ckp s7 vss nmos_lvt l=20n nfin=1 $ min, loads only two mux gates
Nl7p h7 ckn s7 vdd pmos_lvt l=20n nfin=1 $ min, loads only two mux gates

* select the first half while ck is high
* The bits are crossed (d0 to q2, d2 to q0) so that ser4to1 sends d0 first.
Nma0pe y0 ckn ma0_p vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma0pd ma0_p s2 vdd vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma0ne y0 ckp ma0_n vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma0nd ma0_n s2 vss vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb0pe y0 ckp mb0_p vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb0pd mb0_p h6 vdd vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb0ne y0 ckn mb0_n vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb0nd mb0_n h6 vss vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
No0p q0 y0 vdd vdd pmos_lvt l=20n nfin=3 $ drives two retiming flops and wire
No0n q0 y0 vss vss nmos_lvt l=20n nfin=3 $ drives two retiming flops and wire
Nma1pe y1 ckn ma1_p vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma1pd ma1_p s3 vdd vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma1ne y1 ckp ma1_n vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma1nd ma1_n s3 vss vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb1pe y1 ckp mb1_p vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb1pd mb1_p h7 vdd vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb1ne y1 ckn mb1_n vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb1nd mb1_n h7 vss vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
No1p q1 y1 vdd vdd pmos_lvt l=20n nfin=3 $ drives two retiming flops and wire
No1n q1 y1 vss vss nmos_lvt l=20n nfin=3 $ drives two retiming flops and wire
Nma2pe y2 ckn ma2_p vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma2pd ma2_p s0 vdd vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma2ne y2 ckp ma2_n vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma2nd ma2_n s0 vss vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb2pe y2 ckp mb2_p vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb2pd mb2_p h4 vdd vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb2ne y2 ckn mb2_n vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb2nd mb2_n h4 vss vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
No2p q2 y2 vdd vdd pmos_lvt l=20n nfin=3 $ drives two retiming flops and wire
No2n q2 y2 vss vss nmos_lvt l=20n nfin=3 $ drives two retiming flops and wire
Nma3pe y3 ckn ma3_p vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma3pd ma3_p s1 vdd vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma3ne y3 ckp ma3_n vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nma3nd ma3_n s1 vss vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb3pe y3 ckp mb3_p vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb3pd mb3_p h5 vdd vdd pmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb3ne y3 ckn mb3_n vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
Nmb3nd mb3_n h5 vss vss nmos_lvt l=20n nfin=2 $ two-stack into one inverter
No3p q3 y3 vdd vdd pmos_lvt l=20n nfin=3 $ drives two retiming flops and wire
No3n q3 y3 vss vss nmos_lvt l=20n nfin=3 $ drives two retiming flops and wire

* wire loads
Cw_ck_a ck_a vss '0.15f*wirescale*cscale'
Cw_ckp ckp vss '0.15f*wirescale*cscale'
Cw_ckb_a ckb_a vss '0.15f*wirescale*cscale'
Cw_ckn ckn vss '0.15f*wirescale*cscale'
Cw_f0_m1 f0_m1 vss '0.15f*wirescale*cscale'
Cw_f0_m2 f0_m2 vss '0.15f*wirescale*cscale'
Cw_f0_s1 f0_s1 vss '0.15f*wirescale*cscale'
Cw_s0 s0 vss '0.15f*wirescale*cscale'
Cw_f1_m1 f1_m1 vss '0.15f*wirescale*cscale'
Cw_f1_m2 f1_m2 vss '0.15f*wirescale*cscale'
Cw_f1_s1 f1_s1 vss '0.15f*wirescale*cscale'
Cw_s1 s1 vss '0.15f*wirescale*cscale'
Cw_f2_m1 f2_m1 vss '0.15f*wirescale*cscale'
Cw_f2_m2 f2_m2 vss '0.15f*wirescale*cscale'
Cw_f2_s1 f2_s1 vss '0.15f*wirescale*cscale'
Cw_s2 s2 vss '0.15f*wirescale*cscale'
Cw_f3_m1 f3_m1 vss '0.15f*wirescale*cscale'
Cw_f3_m2 f3_m2 vss '0.15f*wirescale*cscale'
Cw_f3_s1 f3_s1 vss '0.15f*wirescale*cscale'
Cw_s3 s3 vss '0.15f*wirescale*cscale'
Cw_f4_m1 f4_m1 vss '0.15f*wirescale*cscale'
Cw_f4_m2 f4_m2 vss '0.15f*wirescale*cscale'
Cw_f4_s1 f4_s1 vss '0.15f*wirescale*cscale'
Cw_s4 s4 vss '0.15f*wirescale*cscale'
Cw_f5_m1 f5_m1 vss '0.15f*wirescale*cscale'
Cw_f5_m2 f5_m2 vss '0.15f*wirescale*cscale'
Cw_f5_s1 f5_s1 vss '0.15f*wirescale*cscale'
Cw_s5 s5 vss '0.15f*wirescale*cscale'
Cw_f6_m1 f6_m1 vss '0.15f*wirescale*cscale'
Cw_f6_m2 f6_m2 vss '0.15f*wirescale*cscale'
Cw_f6_s1 f6_s1 vss '0.15f*wirescale*cscale'
Cw_s6 s6 vss '0.15f*wirescale*cscale'
Cw_f7_m1 f7_m1 vss '0.15f*wirescale*cscale'
Cw_f7_m2 f7_m2 vss '0.15f*wirescale*cscale'
Cw_f7_s1 f7_s1 vss '0.15f*wirescale*cscale'
Cw_s7 s7 vss '0.15f*wirescale*cscale'
Cw_h4 h4 vss '0.15f*wirescale*cscale'
Cw_h5 h5 vss '0.15f*wirescale*cscale'
Cw_h6 h6 vss '0.15f*wirescale*cscale'
Cw_h7 h7 vss '0.15f*wirescale*cscale'
Cw_y0 y0 vss '0.15f*wirescale*cscale'
Cw_ma0_p ma0_p vss '0.15f*wirescale*cscale'
Cw_ma0_n ma0_n vss '0.15f*wirescale*cscale'
Cw_mb0_p mb0_p vss '0.15f*wirescale*cscale'
Cw_mb0_n mb0_n vss '0.15f*wirescale*cscale'
Cw_q0 q0 vss '0.15f*wirescale*cscale'
Cw_y1 y1 vss '0.15f*wirescale*cscale'
Cw_ma1_p ma1_p vss '0.15f*wirescale*cscale'
Cw_ma1_n ma1_n vss '0.15f*wirescale*cscale'
Cw_mb1_p mb1_p vss '0.15f*wirescale*cscale'
Cw_mb1_n mb1_n vss '0.15f*wirescale*cscale'
Cw_q1 q1 vss '0.15f*wirescale*cscale'
Cw_y2 y2 vss '0.15f*wirescale*cscale'
Cw_ma2_p ma2_p vss '0.15f*wirescale*cscale'
Cw_ma2_n ma2_n vss '0.15f*wirescale*cscale'
Cw_mb2_p mb2_p vss '0.15f*wirescale*cscale'
Cw_mb2_n mb2_n vss '0.15f*wirescale*cscale'
Cw_q2 q2 vss '0.15f*wirescale*cscale'
Cw_y3 y3 vss '0.15f*wirescale*cscale'
Cw_ma3_p ma3_p vss '0.15f*wirescale*cscale'
Cw_ma3_n ma3_n vss '0.15f*wirescale*cscale'
Cw_mb3_p mb3_p vss '0.15f*wirescale*cscale'
Cw_mb3_n mb3_n vss '0.15f*wirescale*cscale'
Cw_q3 q3 vss '0.15f*wirescale*cscale'
.ends ser2to1
