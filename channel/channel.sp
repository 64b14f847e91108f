* channel

* one pi section of all five lines
.subckt channel_section a_dq0 a_dq1 a_dq2 a_dqs a_dqsb b_dq0 b_dq1 b_dq2 b_dqs b_dqsb

* totals over 35 mm, divided over the sections
* The skin branches break at 1 and 12 GHz and the dielectric branch at 8 GHz.
.param sections=32
.param rdc='2.5/sections' lext='10.25n/sections'
.param rskin1='43/sections' lskin1='6.9n/sections'
.param rskin2='84/sections' lskin2='1.12n/sections'
.param cself='4.38p/sections' cd='0.27p/sections' rd='73.7*sections'

* far-end coupling comes from kl above kc
.param kl=0.1 kc=0.062 klpair=0.1 kcpair=0.068
.param cm='kc*cself' cmpair='kcpair*cself'

* series path dq0
R_dq0 a_dq0 r_dq0 {rdc}
L_dq0 r_dq0 l_dq0 {lext}
Rskin1_dq0 l_dq0 s_dq0 {rskin1}
Lskin1_dq0 l_dq0 s_dq0 {lskin1}
Rskin2_dq0 s_dq0 b_dq0 {rskin2}
Lskin2_dq0 s_dq0 b_dq0 {lskin2}

* series path dq1
R_dq1 a_dq1 r_dq1 {rdc}
L_dq1 r_dq1 l_dq1 {lext}
Rskin1_dq1 l_dq1 s_dq1 {rskin1}
Lskin1_dq1 l_dq1 s_dq1 {lskin1}
Rskin2_dq1 s_dq1 b_dq1 {rskin2}
Lskin2_dq1 s_dq1 b_dq1 {lskin2}

* series path dq2
R_dq2 a_dq2 r_dq2 {rdc}
L_dq2 r_dq2 l_dq2 {lext}
Rskin1_dq2 l_dq2 s_dq2 {rskin1}
Lskin1_dq2 l_dq2 s_dq2 {lskin1}
Rskin2_dq2 s_dq2 b_dq2 {rskin2}
Lskin2_dq2 s_dq2 b_dq2 {lskin2}

* series path dqs
R_dqs a_dqs r_dqs {rdc}
L_dqs r_dqs l_dqs {lext}
Rskin1_dqs l_dqs s_dqs {rskin1}
Lskin1_dqs l_dqs s_dqs {lskin1}
Rskin2_dqs s_dqs b_dqs {rskin2}
Lskin2_dqs s_dqs b_dqs {lskin2}

* series path dqsb
R_dqsb a_dqsb r_dqsb {rdc}
L_dqsb r_dqsb l_dqsb {lext}
Rskin1_dqsb l_dqsb s_dqsb {rskin1}
Lskin1_dqsb l_dqsb s_dqsb {lskin1}
Rskin2_dqsb s_dqsb b_dqsb {rskin2}
Lskin2_dqsb s_dqsb b_dqsb {lskin2}

* shunt dq0
Cga_dq0 a_dq0 0 '(cself-cm)/2'
Cgb_dq0 b_dq0 0 '(cself-cm)/2'
Rd_dq0 b_dq0 d_dq0 {rd}
Cd_dq0 d_dq0 0 {cd}

* shunt dq1
Cga_dq1 a_dq1 0 '(cself-2*cm)/2'
Cgb_dq1 b_dq1 0 '(cself-2*cm)/2'
Rd_dq1 b_dq1 d_dq1 {rd}
Cd_dq1 d_dq1 0 {cd}

* shunt dq2
Cga_dq2 a_dq2 0 '(cself-cm)/2'
Cgb_dq2 b_dq2 0 '(cself-cm)/2'
Rd_dq2 b_dq2 d_dq2 {rd}
Cd_dq2 d_dq2 0 {cd}

* shunt dqs
Cga_dqs a_dqs 0 '(cself-cmpair)/2'
Cgb_dqs b_dqs 0 '(cself-cmpair)/2'
Rd_dqs b_dqs d_dqs {rd}
Cd_dqs d_dqs 0 {cd}

* shunt dqsb
Cga_dqsb a_dqsb 0 '(cself-cmpair)/2'
Cgb_dqsb b_dqsb 0 '(cself-cmpair)/2'
Rd_dqsb b_dqsb d_dqsb {rd}
Cd_dqsb d_dqsb 0 {cd}

* mutual terms
Cma_01 a_dq0 a_dq1 'cm/2'
Cma_12 a_dq1 a_dq2 'cm/2'
Cma_pair a_dqs a_dqsb 'cmpair/2'
Cmb_01 b_dq0 b_dq1 'cm/2'
Cmb_12 b_dq1 b_dq2 'cm/2'
Cmb_pair b_dqs b_dqsb 'cmpair/2'
K_01 L_dq0 L_dq1 {kl}
K_12 L_dq1 L_dq2 {kl}
K_pair L_dqs L_dqsb {klpair}
.ends channel_section

* 32 sections, which must match the count above
.subckt channel dq0_n dq1_n dq2_n dqs_n dqsb_n dq0_f dq1_f dq2_f dqs_f dqsb_f
X1 dq0_n dq1_n dq2_n dqs_n dqsb_n dq0_1 dq1_1 dq2_1 dqs_1 dqsb_1 channel_section
X2 dq0_1 dq1_1 dq2_1 dqs_1 dqsb_1 dq0_2 dq1_2 dq2_2 dqs_2 dqsb_2 channel_section
X3 dq0_2 dq1_2 dq2_2 dqs_2 dqsb_2 dq0_3 dq1_3 dq2_3 dqs_3 dqsb_3 channel_section
X4 dq0_3 dq1_3 dq2_3 dqs_3 dqsb_3 dq0_4 dq1_4 dq2_4 dqs_4 dqsb_4 channel_section
X5 dq0_4 dq1_4 dq2_4 dqs_4 dqsb_4 dq0_5 dq1_5 dq2_5 dqs_5 dqsb_5 channel_section
X6 dq0_5 dq1_5 dq2_5 dqs_5 dqsb_5 dq0_6 dq1_6 dq2_6 dqs_6 dqsb_6 channel_section
X7 dq0_6 dq1_6 dq2_6 dqs_6 dqsb_6 dq0_7 dq1_7 dq2_7 dqs_7 dqsb_7 channel_section
X8 dq0_7 dq1_7 dq2_7 dqs_7 dqsb_7 dq0_8 dq1_8 dq2_8 dqs_8 dqsb_8 channel_section
X9 dq0_8 dq1_8 dq2_8 dqs_8 dqsb_8 dq0_9 dq1_9 dq2_9 dqs_9 dqsb_9 channel_section
X10 dq0_9 dq1_9 dq2_9 dqs_9 dqsb_9 dq0_10 dq1_10 dq2_10 dqs_10 dqsb_10 channel_section
X11 dq0_10 dq1_10 dq2_10 dqs_10 dqsb_10 dq0_11 dq1_11 dq2_11 dqs_11 dqsb_11 channel_section
X12 dq0_11 dq1_11 dq2_11 dqs_11 dqsb_11 dq0_12 dq1_12 dq2_12 dqs_12 dqsb_12 channel_section
X13 dq0_12 dq1_12 dq2_12 dqs_12 dqsb_12 dq0_13 dq1_13 dq2_13 dqs_13 dqsb_13 channel_section
X14 dq0_13 dq1_13 dq2_13 dqs_13 dqsb_13 dq0_14 dq1_14 dq2_14 dqs_14 dqsb_14 channel_section
X15 dq0_14 dq1_14 dq2_14 dqs_14 dqsb_14 dq0_15 dq1_15 dq2_15 dqs_15 dqsb_15 channel_section
X16 dq0_15 dq1_15 dq2_15 dqs_15 dqsb_15 dq0_16 dq1_16 dq2_16 dqs_16 dqsb_16 channel_section
X17 dq0_16 dq1_16 dq2_16 dqs_16 dqsb_16 dq0_17 dq1_17 dq2_17 dqs_17 dqsb_17 channel_section
X18 dq0_17 dq1_17 dq2_17 dqs_17 dqsb_17 dq0_18 dq1_18 dq2_18 dqs_18 dqsb_18 channel_section
X19 dq0_18 dq1_18 dq2_18 dqs_18 dqsb_18 dq0_19 dq1_19 dq2_19 dqs_19 dqsb_19 channel_section
X20 dq0_19 dq1_19 dq2_19 dqs_19 dqsb_19 dq0_20 dq1_20 dq2_20 dqs_20 dqsb_20 channel_section
X21 dq0_20 dq1_20 dq2_20 dqs_20 dqsb_20 dq0_21 dq1_21 dq2_21 dqs_21 dqsb_21 channel_section
X22 dq0_21 dq1_21 dq2_21 dqs_21 dqsb_21 dq0_22 dq1_22 dq2_22 dqs_22 dqsb_22 channel_section
X23 dq0_22 dq1_22 dq2_22 dqs_22 dqsb_22 dq0_23 dq1_23 dq2_23 dqs_23 dqsb_23 channel_section
X24 dq0_23 dq1_23 dq2_23 dqs_23 dqsb_23 dq0_24 dq1_24 dq2_24 dqs_24 dqsb_24 channel_section
X25 dq0_24 dq1_24 dq2_24 dqs_24 dqsb_24 dq0_25 dq1_25 dq2_25 dqs_25 dqsb_25 channel_section
X26 dq0_25 dq1_25 dq2_25 dqs_25 dqsb_25 dq0_26 dq1_26 dq2_26 dqs_26 dqsb_26 channel_section
X27 dq0_26 dq1_26 dq2_26 dqs_26 dqsb_26 dq0_27 dq1_27 dq2_27 dqs_27 dqsb_27 channel_section
X28 dq0_27 dq1_27 dq2_27 dqs_27 dqsb_27 dq0_28 dq1_28 dq2_28 dqs_28 dqsb_28 channel_section
X29 dq0_28 dq1_28 dq2_28 dqs_28 dqsb_28 dq0_29 dq1_29 dq2_29 dqs_29 dqsb_29 channel_section
X30 dq0_29 dq1_29 dq2_29 dqs_29 dqsb_29 dq0_30 dq1_30 dq2_30 dqs_30 dqsb_30 channel_section
X31 dq0_30 dq1_30 dq2_30 dqs_30 dqsb_30 dq0_31 dq1_31 dq2_31 dqs_31 dqsb_31 channel_section
X32 dq0_31 dq1_31 dq2_31 dqs_31 dqsb_31 dq0_f dq1_f dq2_f dqs_f dqsb_f channel_section
.ends channel
