* vref_dac
.subckt vref_dac code0 code1 code2 code3 code4 code5 vref vddq vss

* code inverters
Ninv0_p cb0 code0 vddq vddq pmos_rvt l=20n nfin=1 $ static select
Ninv0_n cb0 code0 vss vss nmos_rvt l=20n nfin=1 $ static select
Ninv1_p cb1 code1 vddq vddq pmos_rvt l=20n nfin=1 $ static select
Ninv1_n cb1 code1 vss vss nmos_rvt l=20n nfin=1 $ static select
Ninv2_p cb2 code2 vddq vddq pmos_rvt l=20n nfin=1 $ static select
Ninv2_n cb2 code2 vss vss nmos_rvt l=20n nfin=1 $ static select
Ninv3_p cb3 code3 vddq vddq pmos_rvt l=20n nfin=1 $ static select
Ninv3_n cb3 code3 vss vss nmos_rvt l=20n nfin=1 $ static select
Ninv4_p cb4 code4 vddq vddq pmos_rvt l=20n nfin=1 $ static select
Ninv4_n cb4 code4 vss vss nmos_rvt l=20n nfin=1 $ static select
Ninv5_p cb5 code5 vddq vddq pmos_rvt l=20n nfin=1 $ static select
Ninv5_n cb5 code5 vss vss nmos_rvt l=20n nfin=1 $ static select

* ladder from 0.50 to 0.90 VDDQ, 100 Ohm a step and 44 uA at 0.7 V
Rtop vddq tap63 '1575*rscale'
R63 tap63 tap62 '100*rscale'
R62 tap62 tap61 '100*rscale'
R61 tap61 tap60 '100*rscale'
R60 tap60 tap59 '100*rscale'
R59 tap59 tap58 '100*rscale'
R58 tap58 tap57 '100*rscale'
R57 tap57 tap56 '100*rscale'
R56 tap56 tap55 '100*rscale'
R55 tap55 tap54 '100*rscale'
R54 tap54 tap53 '100*rscale'
R53 tap53 tap52 '100*rscale'
R52 tap52 tap51 '100*rscale'
R51 tap51 tap50 '100*rscale'
R50 tap50 tap49 '100*rscale'
R49 tap49 tap48 '100*rscale'
R48 tap48 tap47 '100*rscale'
R47 tap47 tap46 '100*rscale'
R46 tap46 tap45 '100*rscale'
R45 tap45 tap44 '100*rscale'
R44 tap44 tap43 '100*rscale'
R43 tap43 tap42 '100*rscale'
R42 tap42 tap41 '100*rscale'
R41 tap41 tap40 '100*rscale'
R40 tap40 tap39 '100*rscale'
R39 tap39 tap38 '100*rscale'
R38 tap38 tap37 '100*rscale'
R37 tap37 tap36 '100*rscale'
R36 tap36 tap35 '100*rscale'
R35 tap35 tap34 '100*rscale'
R34 tap34 tap33 '100*rscale'
R33 tap33 tap32 '100*rscale'
R32 tap32 tap31 '100*rscale'
R31 tap31 tap30 '100*rscale'
R30 tap30 tap29 '100*rscale'
R29 tap29 tap28 '100*rscale'
R28 tap28 tap27 '100*rscale'
R27 tap27 tap26 '100*rscale'
R26 tap26 tap25 '100*rscale'
R25 tap25 tap24 '100*rscale'
R24 tap24 tap23 '100*rscale'
R23 tap23 tap22 '100*rscale'
R22 tap22 tap21 '100*rscale'
R21 tap21 tap20 '100*rscale'
R20 tap20 tap19 '100*rscale'
R19 tap19 tap18 '100*rscale'
R18 tap18 tap17 '100*rscale'
R17 tap17 tap16 '100*rscale'
R16 tap16 tap15 '100*rscale'
R15 tap15 tap14 '100*rscale'
R14 tap14 tap13 '100*rscale'
R13 tap13 tap12 '100*rscale'
R12 tap12 tap11 '100*rscale'
R11 tap11 tap10 '100*rscale'
R10 tap10 tap9 '100*rscale'
R9 tap9 tap8 '100*rscale'
R8 tap8 tap7 '100*rscale'
R7 tap7 tap6 '100*rscale'
R6 tap6 tap5 '100*rscale'
R5 tap5 tap4 '100*rscale'
R4 tap4 tap3 '100*rscale'
R3 tap3 tap2 '100*rscale'
R2 tap2 tap1 '100*rscale'
R1 tap1 tap0 '100*rscale'
Rbottom tap0 vss '7875*rscale'

* binary switch tree, code0 picks between neighbouring taps
* PMOS alone passes every tap because the taps sit at least 0.33 V below VDDQ and the gates go to vss.
* No current flows through the tree, so its resistance sets only the settling time behind the decoupling capacitor.
* level 1
Nl1_0_lo tap0 code0 s1_0 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_0_hi tap1 cb0 s1_0 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_1_lo tap2 code0 s1_1 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_1_hi tap3 cb0 s1_1 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_2_lo tap4 code0 s1_2 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_2_hi tap5 cb0 s1_2 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_3_lo tap6 code0 s1_3 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_3_hi tap7 cb0 s1_3 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_4_lo tap8 code0 s1_4 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_4_hi tap9 cb0 s1_4 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_5_lo tap10 code0 s1_5 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_5_hi tap11 cb0 s1_5 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_6_lo tap12 code0 s1_6 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_6_hi tap13 cb0 s1_6 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_7_lo tap14 code0 s1_7 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_7_hi tap15 cb0 s1_7 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_8_lo tap16 code0 s1_8 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_8_hi tap17 cb0 s1_8 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_9_lo tap18 code0 s1_9 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_9_hi tap19 cb0 s1_9 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_10_lo tap20 code0 s1_10 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_10_hi tap21 cb0 s1_10 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_11_lo tap22 code0 s1_11 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_11_hi tap23 cb0 s1_11 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_12_lo tap24 code0 s1_12 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_12_hi tap25 cb0 s1_12 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_13_lo tap26 code0 s1_13 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_13_hi tap27 cb0 s1_13 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_14_lo tap28 code0 s1_14 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_14_hi tap29 cb0 s1_14 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_15_lo tap30 code0 s1_15 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_15_hi tap31 cb0 s1_15 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_16_lo tap32 code0 s1_16 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_16_hi tap33 cb0 s1_16 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_17_lo tap34 code0 s1_17 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_17_hi tap35 cb0 s1_17 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_18_lo tap36 code0 s1_18 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_18_hi tap37 cb0 s1_18 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_19_lo tap38 code0 s1_19 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_19_hi tap39 cb0 s1_19 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_20_lo tap40 code0 s1_20 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_20_hi tap41 cb0 s1_20 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_21_lo tap42 code0 s1_21 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_21_hi tap43 cb0 s1_21 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_22_lo tap44 code0 s1_22 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_22_hi tap45 cb0 s1_22 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_23_lo tap46 code0 s1_23 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_23_hi tap47 cb0 s1_23 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_24_lo tap48 code0 s1_24 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_24_hi tap49 cb0 s1_24 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_25_lo tap50 code0 s1_25 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_25_hi tap51 cb0 s1_25 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_26_lo tap52 code0 s1_26 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_26_hi tap53 cb0 s1_26 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_27_lo tap54 code0 s1_27 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_27_hi tap55 cb0 s1_27 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_28_lo tap56 code0 s1_28 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_28_hi tap57 cb0 s1_28 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_29_lo tap58 code0 s1_29 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_29_hi tap59 cb0 s1_29 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_30_lo tap60 code0 s1_30 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_30_hi tap61 cb0 s1_30 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
Nl1_31_lo tap62 code0 s1_31 vddq pmos_slvt l=20n nfin=1 $ low half when code0 is 0
Nl1_31_hi tap63 cb0 s1_31 vddq pmos_slvt l=20n nfin=1 $ high half when code0 is 1
* level 2
Nl2_0_lo s1_0 code1 s2_0 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_0_hi s1_1 cb1 s2_0 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_1_lo s1_2 code1 s2_1 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_1_hi s1_3 cb1 s2_1 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_2_lo s1_4 code1 s2_2 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_2_hi s1_5 cb1 s2_2 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_3_lo s1_6 code1 s2_3 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_3_hi s1_7 cb1 s2_3 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_4_lo s1_8 code1 s2_4 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_4_hi s1_9 cb1 s2_4 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_5_lo s1_10 code1 s2_5 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_5_hi s1_11 cb1 s2_5 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_6_lo s1_12 code1 s2_6 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_6_hi s1_13 cb1 s2_6 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_7_lo s1_14 code1 s2_7 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_7_hi s1_15 cb1 s2_7 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_8_lo s1_16 code1 s2_8 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_8_hi s1_17 cb1 s2_8 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_9_lo s1_18 code1 s2_9 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_9_hi s1_19 cb1 s2_9 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_10_lo s1_20 code1 s2_10 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_10_hi s1_21 cb1 s2_10 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_11_lo s1_22 code1 s2_11 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_11_hi s1_23 cb1 s2_11 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_12_lo s1_24 code1 s2_12 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_12_hi s1_25 cb1 s2_12 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_13_lo s1_26 code1 s2_13 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_13_hi s1_27 cb1 s2_13 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_14_lo s1_28 code1 s2_14 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_14_hi s1_29 cb1 s2_14 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
Nl2_15_lo s1_30 code1 s2_15 vddq pmos_slvt l=20n nfin=1 $ low half when code1 is 0
Nl2_15_hi s1_31 cb1 s2_15 vddq pmos_slvt l=20n nfin=1 $ high half when code1 is 1
* level 3
Nl3_0_lo s2_0 code2 s3_0 vddq pmos_slvt l=20n nfin=1 $ low half when code2 is 0
Nl3_0_hi s2_1 cb2 s3_0 vddq pmos_slvt l=20n nfin=1 $ high half when code2 is 1
Nl3_1_lo s2_2 code2 s3_1 vddq pmos_slvt l=20n nfin=1 $ low half when code2 is 0
Nl3_1_hi s2_3 cb2 s3_1 vddq pmos_slvt l=20n nfin=1 $ high half when code2 is 1
Nl3_2_lo s2_4 code2 s3_2 vddq pmos_slvt l=20n nfin=1 $ low half when code2 is 0
Nl3_2_hi s2_5 cb2 s3_2 vddq pmos_slvt l=20n nfin=1 $ high half when code2 is 1
Nl3_3_lo s2_6 code2 s3_3 vddq pmos_slvt l=20n nfin=1 $ low half when code2 is 0
Nl3_3_hi s2_7 cb2 s3_3 vddq pmos_slvt l=20n nfin=1 $ high half when code2 is 1
Nl3_4_lo s2_8 code2 s3_4 vddq pmos_slvt l=20n nfin=1 $ low half when code2 is 0
Nl3_4_hi s2_9 cb2 s3_4 vddq pmos_slvt l=20n nfin=1 $ high half when code2 is 1
Nl3_5_lo s2_10 code2 s3_5 vddq pmos_slvt l=20n nfin=1 $ low half when code2 is 0
Nl3_5_hi s2_11 cb2 s3_5 vddq pmos_slvt l=20n nfin=1 $ high half when code2 is 1
Nl3_6_lo s2_12 code2 s3_6 vddq pmos_slvt l=20n nfin=1 $ low half when code2 is 0
Nl3_6_hi s2_13 cb2 s3_6 vddq pmos_slvt l=20n nfin=1 $ high half when code2 is 1
Nl3_7_lo s2_14 code2 s3_7 vddq pmos_slvt l=20n nfin=1 $ low half when code2 is 0
Nl3_7_hi s2_15 cb2 s3_7 vddq pmos_slvt l=20n nfin=1 $ high half when code2 is 1
* level 4
Nl4_0_lo s3_0 code3 s4_0 vddq pmos_slvt l=20n nfin=1 $ low half when code3 is 0
Nl4_0_hi s3_1 cb3 s4_0 vddq pmos_slvt l=20n nfin=1 $ high half when code3 is 1
Nl4_1_lo s3_2 code3 s4_1 vddq pmos_slvt l=20n nfin=1 $ low half when code3 is 0
Nl4_1_hi s3_3 cb3 s4_1 vddq pmos_slvt l=20n nfin=1 $ high half when code3 is 1
Nl4_2_lo s3_4 code3 s4_2 vddq pmos_slvt l=20n nfin=1 $ low half when code3 is 0
Nl4_2_hi s3_5 cb3 s4_2 vddq pmos_slvt l=20n nfin=1 $ high half when code3 is 1
Nl4_3_lo s3_6 code3 s4_3 vddq pmos_slvt l=20n nfin=1 $ low half when code3 is 0
Nl4_3_hi s3_7 cb3 s4_3 vddq pmos_slvt l=20n nfin=1 $ high half when code3 is 1
* level 5
Nl5_0_lo s4_0 code4 s5_0 vddq pmos_slvt l=20n nfin=1 $ low half when code4 is 0
Nl5_0_hi s4_1 cb4 s5_0 vddq pmos_slvt l=20n nfin=1 $ high half when code4 is 1
Nl5_1_lo s4_2 code4 s5_1 vddq pmos_slvt l=20n nfin=1 $ low half when code4 is 0
Nl5_1_hi s4_3 cb4 s5_1 vddq pmos_slvt l=20n nfin=1 $ high half when code4 is 1
* level 6
Nl6_0_lo s5_0 code5 vref vddq pmos_slvt l=20n nfin=1 $ low half when code5 is 0
Nl6_0_hi s5_1 cb5 vref vddq pmos_slvt l=20n nfin=1 $ high half when code5 is 1

* decoupling against slicer kickback
Cdecouple vref vss '2p*cscale'

* wire loads
Cw_cb0 cb0 vss '0.15f*wirescale*cscale'
Cw_cb1 cb1 vss '0.15f*wirescale*cscale'
Cw_cb2 cb2 vss '0.15f*wirescale*cscale'
Cw_cb3 cb3 vss '0.15f*wirescale*cscale'
Cw_cb4 cb4 vss '0.15f*wirescale*cscale'
Cw_cb5 cb5 vss '0.15f*wirescale*cscale'
Cw_tap0 tap0 vss '0.15f*wirescale*cscale'
Cw_tap1 tap1 vss '0.15f*wirescale*cscale'
Cw_tap2 tap2 vss '0.15f*wirescale*cscale'
Cw_tap3 tap3 vss '0.15f*wirescale*cscale'
Cw_tap4 tap4 vss '0.15f*wirescale*cscale'
Cw_tap5 tap5 vss '0.15f*wirescale*cscale'
Cw_tap6 tap6 vss '0.15f*wirescale*cscale'
Cw_tap7 tap7 vss '0.15f*wirescale*cscale'
Cw_tap8 tap8 vss '0.15f*wirescale*cscale'
Cw_tap9 tap9 vss '0.15f*wirescale*cscale'
Cw_tap10 tap10 vss '0.15f*wirescale*cscale'
Cw_tap11 tap11 vss '0.15f*wirescale*cscale'
Cw_tap12 tap12 vss '0.15f*wirescale*cscale'
Cw_tap13 tap13 vss '0.15f*wirescale*cscale'
Cw_tap14 tap14 vss '0.15f*wirescale*cscale'
Cw_tap15 tap15 vss '0.15f*wirescale*cscale'
Cw_tap16 tap16 vss '0.15f*wirescale*cscale'
Cw_tap17 tap17 vss '0.15f*wirescale*cscale'
Cw_tap18 tap18 vss '0.15f*wirescale*cscale'
Cw_tap19 tap19 vss '0.15f*wirescale*cscale'
Cw_tap20 tap20 vss '0.15f*wirescale*cscale'
Cw_tap21 tap21 vss '0.15f*wirescale*cscale'
Cw_tap22 tap22 vss '0.15f*wirescale*cscale'
Cw_tap23 tap23 vss '0.15f*wirescale*cscale'
Cw_tap24 tap24 vss '0.15f*wirescale*cscale'
Cw_tap25 tap25 vss '0.15f*wirescale*cscale'
Cw_tap26 tap26 vss '0.15f*wirescale*cscale'
Cw_tap27 tap27 vss '0.15f*wirescale*cscale'
Cw_tap28 tap28 vss '0.15f*wirescale*cscale'
Cw_tap29 tap29 vss '0.15f*wirescale*cscale'
Cw_tap30 tap30 vss '0.15f*wirescale*cscale'
Cw_tap31 tap31 vss '0.15f*wirescale*cscale'
Cw_tap32 tap32 vss '0.15f*wirescale*cscale'
Cw_tap33 tap33 vss '0.15f*wirescale*cscale'
Cw_tap34 tap34 vss '0.15f*wirescale*cscale'
Cw_tap35 tap35 vss '0.15f*wirescale*cscale'
Cw_tap36 tap36 vss '0.15f*wirescale*cscale'
Cw_tap37 tap37 vss '0.15f*wirescale*cscale'
Cw_tap38 tap38 vss '0.15f*wirescale*cscale'
Cw_tap39 tap39 vss '0.15f*wirescale*cscale'
Cw_tap40 tap40 vss '0.15f*wirescale*cscale'
Cw_tap41 tap41 vss '0.15f*wirescale*cscale'
Cw_tap42 tap42 vss '0.15f*wirescale*cscale'
Cw_tap43 tap43 vss '0.15f*wirescale*cscale'
Cw_tap44 tap44 vss '0.15f*wirescale*cscale'
Cw_tap45 tap45 vss '0.15f*wirescale*cscale'
Cw_tap46 tap46 vss '0.15f*wirescale*cscale'
Cw_tap47 tap47 vss '0.15f*wirescale*cscale'
Cw_tap48 tap48 vss '0.15f*wirescale*cscale'
Cw_tap49 tap49 vss '0.15f*wirescale*cscale'
Cw_tap50 tap50 vss '0.15f*wirescale*cscale'
Cw_tap51 tap51 vss '0.15f*wirescale*cscale'
Cw_tap52 tap52 vss '0.15f*wirescale*cscale'
Cw_tap53 tap53 vss '0.15f*wirescale*cscale'
Cw_tap54 tap54 vss '0.15f*wirescale*cscale'
Cw_tap55 tap55 vss '0.15f*wirescale*cscale'
Cw_tap56 tap56 vss '0.15f*wirescale*cscale'
Cw_tap57 tap57 vss '0.15f*wirescale*cscale'
Cw_tap58 tap58 vss '0.15f*wirescale*cscale'
Cw_tap59 tap59 vss '0.15f*wirescale*cscale'
Cw_tap60 tap60 vss '0.15f*wirescale*cscale'
Cw_tap61 tap61 vss '0.15f*wirescale*cscale'
Cw_tap62 tap62 vss '0.15f*wirescale*cscale'
Cw_tap63 tap63 vss '0.15f*wirescale*cscale'
Cw_s1_0 s1_0 vss '0.15f*wirescale*cscale'
Cw_s1_1 s1_1 vss '0.15f*wirescale*cscale'
Cw_s1_2 s1_2 vss '0.15f*wirescale*cscale'
Cw_s1_3 s1_3 vss '0.15f*wirescale*cscale'
Cw_s1_4 s1_4 vss '0.15f*wirescale*cscale'
Cw_s1_5 s1_5 vss '0.15f*wirescale*cscale'
Cw_s1_6 s1_6 vss '0.15f*wirescale*cscale'
Cw_s1_7 s1_7 vss '0.15f*wirescale*cscale'
Cw_s1_8 s1_8 vss '0.15f*wirescale*cscale'
Cw_s1_9 s1_9 vss '0.15f*wirescale*cscale'
Cw_s1_10 s1_10 vss '0.15f*wirescale*cscale'
Cw_s1_11 s1_11 vss '0.15f*wirescale*cscale'
Cw_s1_12 s1_12 vss '0.15f*wirescale*cscale'
Cw_s1_13 s1_13 vss '0.15f*wirescale*cscale'
Cw_s1_14 s1_14 vss '0.15f*wirescale*cscale'
Cw_s1_15 s1_15 vss '0.15f*wirescale*cscale'
Cw_s1_16 s1_16 vss '0.15f*wirescale*cscale'
Cw_s1_17 s1_17 vss '0.15f*wirescale*cscale'
Cw_s1_18 s1_18 vss '0.15f*wirescale*cscale'
Cw_s1_19 s1_19 vss '0.15f*wirescale*cscale'
Cw_s1_20 s1_20 vss '0.15f*wirescale*cscale'
Cw_s1_21 s1_21 vss '0.15f*wirescale*cscale'
Cw_s1_22 s1_22 vss '0.15f*wirescale*cscale'
Cw_s1_23 s1_23 vss '0.15f*wirescale*cscale'
Cw_s1_24 s1_24 vss '0.15f*wirescale*cscale'
Cw_s1_25 s1_25 vss '0.15f*wirescale*cscale'
Cw_s1_26 s1_26 vss '0.15f*wirescale*cscale'
Cw_s1_27 s1_27 vss '0.15f*wirescale*cscale'
Cw_s1_28 s1_28 vss '0.15f*wirescale*cscale'
Cw_s1_29 s1_29 vss '0.15f*wirescale*cscale'
Cw_s1_30 s1_30 vss '0.15f*wirescale*cscale'
Cw_s1_31 s1_31 vss '0.15f*wirescale*cscale'
Cw_s2_0 s2_0 vss '0.15f*wirescale*cscale'
Cw_s2_1 s2_1 vss '0.15f*wirescale*cscale'
Cw_s2_2 s2_2 vss '0.15f*wirescale*cscale'
Cw_s2_3 s2_3 vss '0.15f*wirescale*cscale'
Cw_s2_4 s2_4 vss '0.15f*wirescale*cscale'
Cw_s2_5 s2_5 vss '0.15f*wirescale*cscale'
Cw_s2_6 s2_6 vss '0.15f*wirescale*cscale'
Cw_s2_7 s2_7 vss '0.15f*wirescale*cscale'
Cw_s2_8 s2_8 vss '0.15f*wirescale*cscale'
Cw_s2_9 s2_9 vss '0.15f*wirescale*cscale'
Cw_s2_10 s2_10 vss '0.15f*wirescale*cscale'
Cw_s2_11 s2_11 vss '0.15f*wirescale*cscale'
Cw_s2_12 s2_12 vss '0.15f*wirescale*cscale'
Cw_s2_13 s2_13 vss '0.15f*wirescale*cscale'
Cw_s2_14 s2_14 vss '0.15f*wirescale*cscale'
Cw_s2_15 s2_15 vss '0.15f*wirescale*cscale'
Cw_s3_0 s3_0 vss '0.15f*wirescale*cscale'
Cw_s3_1 s3_1 vss '0.15f*wirescale*cscale'
Cw_s3_2 s3_2 vss '0.15f*wirescale*cscale'
Cw_s3_3 s3_3 vss '0.15f*wirescale*cscale'
Cw_s3_4 s3_4 vss '0.15f*wirescale*cscale'
Cw_s3_5 s3_5 vss '0.15f*wirescale*cscale'
Cw_s3_6 s3_6 vss '0.15f*wirescale*cscale'
Cw_s3_7 s3_7 vss '0.15f*wirescale*cscale'
Cw_s4_0 s4_0 vss '0.15f*wirescale*cscale'
Cw_s4_1 s4_1 vss '0.15f*wirescale*cscale'
Cw_s4_2 s4_2 vss '0.15f*wirescale*cscale'
Cw_s4_3 s4_3 vss '0.15f*wirescale*cscale'
Cw_s5_0 s5_0 vss '0.15f*wirescale*cscale'
Cw_s5_1 s5_1 vss '0.15f*wirescale*cscale'
Cw_vref vref vss '0.15f*wirescale*cscale'
.ends vref_dac
