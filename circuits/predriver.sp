* predriver
.subckt predriver dmain dpost en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 post0 post1 post2 post3 post4 post5 post6 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss

* buffer the main bit
Nmain_in_n dmain_b dmain vss vss nmos_lvt l=20n nfin=2 $ small load on the serializer
Nmain_in_p dmain_b dmain vdd vdd pmos_lvt l=20n nfin=2 $ same input as dpost
Nmain_drive_n main_data dmain_b vss vss nmos_lvt l=20n nfin=8 $ fans out to seven AOI inputs
Nmain_drive_p main_data dmain_b vdd vdd pmos_lvt l=20n nfin=10 $ matched to the NMOS for equal edges

* buffer and invert the previous bit
* The post path has one inverter more than the main path, but its first two stages are light,
* so both paths reach the legs within 1.5 ps of each other.
Npost_in_n dpost_b dpost vss vss nmos_lvt l=20n nfin=2 $ same input as dmain
Npost_in_p dpost_b dpost vdd vdd pmos_lvt l=20n nfin=2 $ same input as dmain
Npost_mid_n dpost_t dpost_b vss vss nmos_lvt l=20n nfin=3 $ steps up to the drive stage
Npost_mid_p dpost_t dpost_b vdd vdd pmos_lvt l=20n nfin=4 $ steps up to the drive stage
Npost_drive_n post_data dpost_t vss vss nmos_lvt l=20n nfin=8 $ fans out to seven AOI inputs
Npost_drive_p post_data dpost_t vdd vdd pmos_lvt l=20n nfin=10 $ matched to the main drive stage

* leg 0
Nsel0_n post_b0 post0 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel0_p post_b0 post0 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nenpu0_n en_pu_b0 en_pu0 vss vss nmos_rvt l=20n nfin=1 $ static enable
Nenpu0_p en_pu_b0 en_pu0 vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Naoi0_na data_b0 main_data aoi0_a vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi0_nb aoi0_a post_b0 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi0_nc data_b0 post_data aoi0_c vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi0_nd aoi0_c post0 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi0_pa aoi0_t main_data vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi0_pb aoi0_t post_b0 vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi0_pc data_b0 post_data aoi0_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi0_pd data_b0 post0 aoi0_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Nnand0_na pull_down_b0 data_b0 nand0_s vss nmos_lvt l=20n nfin=6 $ two in series, drives the gn inverter
Nnand0_nb nand0_s en_pd0 vss vss nmos_lvt l=20n nfin=6 $ enable at the rail end
Nnand0_pa pull_down_b0 data_b0 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Nnand0_pb pull_down_b0 en_pd0 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Ngn0_n gn0 pull_down_b0 vss vss nmos_lvt l=20n nfin=16 $ 17 fF leg gate in about 10 ps
Ngn0_p gn0 pull_down_b0 vdd vdd pmos_lvt l=20n nfin=14 $ equal rise and fall
Nnor0_na pull_up0 data_b0 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor0_nb pull_up0 en_pu_b0 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor0_pa pull_up0 data_b0 nor0_s vdd pmos_lvt l=20n nfin=10 $ two in series, drives the gp inverter
Nnor0_pb nor0_s en_pu_b0 vdd vdd pmos_lvt l=20n nfin=10 $ enable at the rail end
Ngp0_n gp0 pull_up0 vss vss nmos_lvt l=20n nfin=20 $ PMOS switch gate plus its Miller charge
Ngp0_p gp0 pull_up0 vdd vdd pmos_lvt l=20n nfin=30 $ equal rise and fall

* leg 1
Nsel1_n post_b1 post1 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel1_p post_b1 post1 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nenpu1_n en_pu_b1 en_pu1 vss vss nmos_rvt l=20n nfin=1 $ static enable
Nenpu1_p en_pu_b1 en_pu1 vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Naoi1_na data_b1 main_data aoi1_a vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi1_nb aoi1_a post_b1 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi1_nc data_b1 post_data aoi1_c vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi1_nd aoi1_c post1 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi1_pa aoi1_t main_data vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi1_pb aoi1_t post_b1 vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi1_pc data_b1 post_data aoi1_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi1_pd data_b1 post1 aoi1_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Nnand1_na pull_down_b1 data_b1 nand1_s vss nmos_lvt l=20n nfin=6 $ two in series, drives the gn inverter
Nnand1_nb nand1_s en_pd1 vss vss nmos_lvt l=20n nfin=6 $ enable at the rail end
Nnand1_pa pull_down_b1 data_b1 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Nnand1_pb pull_down_b1 en_pd1 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Ngn1_n gn1 pull_down_b1 vss vss nmos_lvt l=20n nfin=16 $ 17 fF leg gate in about 10 ps
Ngn1_p gn1 pull_down_b1 vdd vdd pmos_lvt l=20n nfin=14 $ equal rise and fall
Nnor1_na pull_up1 data_b1 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor1_nb pull_up1 en_pu_b1 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor1_pa pull_up1 data_b1 nor1_s vdd pmos_lvt l=20n nfin=10 $ two in series, drives the gp inverter
Nnor1_pb nor1_s en_pu_b1 vdd vdd pmos_lvt l=20n nfin=10 $ enable at the rail end
Ngp1_n gp1 pull_up1 vss vss nmos_lvt l=20n nfin=20 $ PMOS switch gate plus its Miller charge
Ngp1_p gp1 pull_up1 vdd vdd pmos_lvt l=20n nfin=30 $ equal rise and fall

* leg 2
Nsel2_n post_b2 post2 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel2_p post_b2 post2 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nenpu2_n en_pu_b2 en_pu2 vss vss nmos_rvt l=20n nfin=1 $ static enable
Nenpu2_p en_pu_b2 en_pu2 vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Naoi2_na data_b2 main_data aoi2_a vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi2_nb aoi2_a post_b2 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi2_nc data_b2 post_data aoi2_c vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi2_nd aoi2_c post2 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi2_pa aoi2_t main_data vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi2_pb aoi2_t post_b2 vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi2_pc data_b2 post_data aoi2_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi2_pd data_b2 post2 aoi2_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Nnand2_na pull_down_b2 data_b2 nand2_s vss nmos_lvt l=20n nfin=6 $ two in series, drives the gn inverter
Nnand2_nb nand2_s en_pd2 vss vss nmos_lvt l=20n nfin=6 $ enable at the rail end
Nnand2_pa pull_down_b2 data_b2 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Nnand2_pb pull_down_b2 en_pd2 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Ngn2_n gn2 pull_down_b2 vss vss nmos_lvt l=20n nfin=16 $ 17 fF leg gate in about 10 ps
Ngn2_p gn2 pull_down_b2 vdd vdd pmos_lvt l=20n nfin=14 $ equal rise and fall
Nnor2_na pull_up2 data_b2 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor2_nb pull_up2 en_pu_b2 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor2_pa pull_up2 data_b2 nor2_s vdd pmos_lvt l=20n nfin=10 $ two in series, drives the gp inverter
Nnor2_pb nor2_s en_pu_b2 vdd vdd pmos_lvt l=20n nfin=10 $ enable at the rail end
Ngp2_n gp2 pull_up2 vss vss nmos_lvt l=20n nfin=20 $ PMOS switch gate plus its Miller charge
Ngp2_p gp2 pull_up2 vdd vdd pmos_lvt l=20n nfin=30 $ equal rise and fall

* leg 3
Nsel3_n post_b3 post3 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel3_p post_b3 post3 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nenpu3_n en_pu_b3 en_pu3 vss vss nmos_rvt l=20n nfin=1 $ static enable
Nenpu3_p en_pu_b3 en_pu3 vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Naoi3_na data_b3 main_data aoi3_a vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi3_nb aoi3_a post_b3 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi3_nc data_b3 post_data aoi3_c vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi3_nd aoi3_c post3 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi3_pa aoi3_t main_data vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi3_pb aoi3_t post_b3 vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi3_pc data_b3 post_data aoi3_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi3_pd data_b3 post3 aoi3_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Nnand3_na pull_down_b3 data_b3 nand3_s vss nmos_lvt l=20n nfin=6 $ two in series, drives the gn inverter
Nnand3_nb nand3_s en_pd3 vss vss nmos_lvt l=20n nfin=6 $ enable at the rail end
Nnand3_pa pull_down_b3 data_b3 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Nnand3_pb pull_down_b3 en_pd3 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Ngn3_n gn3 pull_down_b3 vss vss nmos_lvt l=20n nfin=16 $ 17 fF leg gate in about 10 ps
Ngn3_p gn3 pull_down_b3 vdd vdd pmos_lvt l=20n nfin=14 $ equal rise and fall
Nnor3_na pull_up3 data_b3 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor3_nb pull_up3 en_pu_b3 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor3_pa pull_up3 data_b3 nor3_s vdd pmos_lvt l=20n nfin=10 $ two in series, drives the gp inverter
Nnor3_pb nor3_s en_pu_b3 vdd vdd pmos_lvt l=20n nfin=10 $ enable at the rail end
Ngp3_n gp3 pull_up3 vss vss nmos_lvt l=20n nfin=20 $ PMOS switch gate plus its Miller charge
Ngp3_p gp3 pull_up3 vdd vdd pmos_lvt l=20n nfin=30 $ equal rise and fall

* leg 4
Nsel4_n post_b4 post4 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel4_p post_b4 post4 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nenpu4_n en_pu_b4 en_pu4 vss vss nmos_rvt l=20n nfin=1 $ static enable
Nenpu4_p en_pu_b4 en_pu4 vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Naoi4_na data_b4 main_data aoi4_a vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi4_nb aoi4_a post_b4 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi4_nc data_b4 post_data aoi4_c vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi4_nd aoi4_c post4 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi4_pa aoi4_t main_data vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi4_pb aoi4_t post_b4 vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi4_pc data_b4 post_data aoi4_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi4_pd data_b4 post4 aoi4_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Nnand4_na pull_down_b4 data_b4 nand4_s vss nmos_lvt l=20n nfin=6 $ two in series, drives the gn inverter
Nnand4_nb nand4_s en_pd4 vss vss nmos_lvt l=20n nfin=6 $ enable at the rail end
Nnand4_pa pull_down_b4 data_b4 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Nnand4_pb pull_down_b4 en_pd4 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Ngn4_n gn4 pull_down_b4 vss vss nmos_lvt l=20n nfin=16 $ 17 fF leg gate in about 10 ps
Ngn4_p gn4 pull_down_b4 vdd vdd pmos_lvt l=20n nfin=14 $ equal rise and fall
Nnor4_na pull_up4 data_b4 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor4_nb pull_up4 en_pu_b4 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor4_pa pull_up4 data_b4 nor4_s vdd pmos_lvt l=20n nfin=10 $ two in series, drives the gp inverter
Nnor4_pb nor4_s en_pu_b4 vdd vdd pmos_lvt l=20n nfin=10 $ enable at the rail end
Ngp4_n gp4 pull_up4 vss vss nmos_lvt l=20n nfin=20 $ PMOS switch gate plus its Miller charge
Ngp4_p gp4 pull_up4 vdd vdd pmos_lvt l=20n nfin=30 $ equal rise and fall

* leg 5
Nsel5_n post_b5 post5 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel5_p post_b5 post5 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nenpu5_n en_pu_b5 en_pu5 vss vss nmos_rvt l=20n nfin=1 $ static enable
Nenpu5_p en_pu_b5 en_pu5 vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Naoi5_na data_b5 main_data aoi5_a vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi5_nb aoi5_a post_b5 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi5_nc data_b5 post_data aoi5_c vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi5_nd aoi5_c post5 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi5_pa aoi5_t main_data vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi5_pb aoi5_t post_b5 vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi5_pc data_b5 post_data aoi5_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi5_pd data_b5 post5 aoi5_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Nnand5_na pull_down_b5 data_b5 nand5_s vss nmos_lvt l=20n nfin=6 $ two in series, drives the gn inverter
Nnand5_nb nand5_s en_pd5 vss vss nmos_lvt l=20n nfin=6 $ enable at the rail end
Nnand5_pa pull_down_b5 data_b5 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Nnand5_pb pull_down_b5 en_pd5 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Ngn5_n gn5 pull_down_b5 vss vss nmos_lvt l=20n nfin=16 $ 17 fF leg gate in about 10 ps
Ngn5_p gn5 pull_down_b5 vdd vdd pmos_lvt l=20n nfin=14 $ equal rise and fall
Nnor5_na pull_up5 data_b5 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor5_nb pull_up5 en_pu_b5 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor5_pa pull_up5 data_b5 nor5_s vdd pmos_lvt l=20n nfin=10 $ two in series, drives the gp inverter
Nnor5_pb nor5_s en_pu_b5 vdd vdd pmos_lvt l=20n nfin=10 $ enable at the rail end
Ngp5_n gp5 pull_up5 vss vss nmos_lvt l=20n nfin=20 $ PMOS switch gate plus its Miller charge
Ngp5_p gp5 pull_up5 vdd vdd pmos_lvt l=20n nfin=30 $ equal rise and fall

* leg 6
Nsel6_n post_b6 post6 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel6_p post_b6 post6 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nenpu6_n en_pu_b6 en_pu6 vss vss nmos_rvt l=20n nfin=1 $ static enable
Nenpu6_p en_pu_b6 en_pu6 vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Naoi6_na data_b6 main_data aoi6_a vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi6_nb aoi6_a post_b6 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi6_nc data_b6 post_data aoi6_c vss nmos_lvt l=20n nfin=4 $ two in series, 1 fF load
Naoi6_nd aoi6_c post6 vss vss nmos_lvt l=20n nfin=4 $ two in series
Naoi6_pa aoi6_t main_data vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi6_pb aoi6_t post_b6 vdd vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi6_pc data_b6 post_data aoi6_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Naoi6_pd data_b6 post6 aoi6_t vdd pmos_lvt l=20n nfin=6 $ two in series, weaker PMOS
Nnand6_na pull_down_b6 data_b6 nand6_s vss nmos_lvt l=20n nfin=6 $ two in series, drives the gn inverter
Nnand6_nb nand6_s en_pd6 vss vss nmos_lvt l=20n nfin=6 $ enable at the rail end
Nnand6_pa pull_down_b6 data_b6 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Nnand6_pb pull_down_b6 en_pd6 vdd vdd pmos_lvt l=20n nfin=4 $ rise matched to the NOR
Ngn6_n gn6 pull_down_b6 vss vss nmos_lvt l=20n nfin=16 $ 17 fF leg gate in about 10 ps
Ngn6_p gn6 pull_down_b6 vdd vdd pmos_lvt l=20n nfin=14 $ equal rise and fall
Nnor6_na pull_up6 data_b6 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor6_nb pull_up6 en_pu_b6 vss vss nmos_lvt l=20n nfin=4 $ fall matched to the NAND
Nnor6_pa pull_up6 data_b6 nor6_s vdd pmos_lvt l=20n nfin=10 $ two in series, drives the gp inverter
Nnor6_pb nor6_s en_pu_b6 vdd vdd pmos_lvt l=20n nfin=10 $ enable at the rail end
Ngp6_n gp6 pull_up6 vss vss nmos_lvt l=20n nfin=20 $ PMOS switch gate plus its Miller charge
Ngp6_p gp6 pull_up6 vdd vdd pmos_lvt l=20n nfin=30 $ equal rise and fall

* wire loads
Cw_dmain_b dmain_b vss '0.15f*wirescale*cscale'
Cw_main_data main_data vss '0.15f*wirescale*cscale'
Cw_dpost_b dpost_b vss '0.15f*wirescale*cscale'
Cw_dpost_t dpost_t vss '0.15f*wirescale*cscale'
Cw_post_data post_data vss '0.15f*wirescale*cscale'
Cw_post_b0 post_b0 vss '0.15f*wirescale*cscale'
Cw_en_pu_b0 en_pu_b0 vss '0.15f*wirescale*cscale'
Cw_data_b0 data_b0 vss '0.15f*wirescale*cscale'
Cw_aoi0_a aoi0_a vss '0.15f*wirescale*cscale'
Cw_aoi0_c aoi0_c vss '0.15f*wirescale*cscale'
Cw_aoi0_t aoi0_t vss '0.15f*wirescale*cscale'
Cw_pull_down_b0 pull_down_b0 vss '0.15f*wirescale*cscale'
Cw_nand0_s nand0_s vss '0.15f*wirescale*cscale'
Cw_gn0 gn0 vss '0.15f*wirescale*cscale'
Cw_pull_up0 pull_up0 vss '0.15f*wirescale*cscale'
Cw_nor0_s nor0_s vss '0.15f*wirescale*cscale'
Cw_gp0 gp0 vss '0.15f*wirescale*cscale'
Cw_post_b1 post_b1 vss '0.15f*wirescale*cscale'
Cw_en_pu_b1 en_pu_b1 vss '0.15f*wirescale*cscale'
Cw_data_b1 data_b1 vss '0.15f*wirescale*cscale'
Cw_aoi1_a aoi1_a vss '0.15f*wirescale*cscale'
Cw_aoi1_c aoi1_c vss '0.15f*wirescale*cscale'
Cw_aoi1_t aoi1_t vss '0.15f*wirescale*cscale'
Cw_pull_down_b1 pull_down_b1 vss '0.15f*wirescale*cscale'
Cw_nand1_s nand1_s vss '0.15f*wirescale*cscale'
Cw_gn1 gn1 vss '0.15f*wirescale*cscale'
Cw_pull_up1 pull_up1 vss '0.15f*wirescale*cscale'
Cw_nor1_s nor1_s vss '0.15f*wirescale*cscale'
Cw_gp1 gp1 vss '0.15f*wirescale*cscale'
Cw_post_b2 post_b2 vss '0.15f*wirescale*cscale'
Cw_en_pu_b2 en_pu_b2 vss '0.15f*wirescale*cscale'
Cw_data_b2 data_b2 vss '0.15f*wirescale*cscale'
Cw_aoi2_a aoi2_a vss '0.15f*wirescale*cscale'
Cw_aoi2_c aoi2_c vss '0.15f*wirescale*cscale'
Cw_aoi2_t aoi2_t vss '0.15f*wirescale*cscale'
Cw_pull_down_b2 pull_down_b2 vss '0.15f*wirescale*cscale'
Cw_nand2_s nand2_s vss '0.15f*wirescale*cscale'
Cw_gn2 gn2 vss '0.15f*wirescale*cscale'
Cw_pull_up2 pull_up2 vss '0.15f*wirescale*cscale'
Cw_nor2_s nor2_s vss '0.15f*wirescale*cscale'
Cw_gp2 gp2 vss '0.15f*wirescale*cscale'
Cw_post_b3 post_b3 vss '0.15f*wirescale*cscale'
Cw_en_pu_b3 en_pu_b3 vss '0.15f*wirescale*cscale'
Cw_data_b3 data_b3 vss '0.15f*wirescale*cscale'
Cw_aoi3_a aoi3_a vss '0.15f*wirescale*cscale'
Cw_aoi3_c aoi3_c vss '0.15f*wirescale*cscale'
Cw_aoi3_t aoi3_t vss '0.15f*wirescale*cscale'
Cw_pull_down_b3 pull_down_b3 vss '0.15f*wirescale*cscale'
Cw_nand3_s nand3_s vss '0.15f*wirescale*cscale'
Cw_gn3 gn3 vss '0.15f*wirescale*cscale'
Cw_pull_up3 pull_up3 vss '0.15f*wirescale*cscale'
Cw_nor3_s nor3_s vss '0.15f*wirescale*cscale'
Cw_gp3 gp3 vss '0.15f*wirescale*cscale'
Cw_post_b4 post_b4 vss '0.15f*wirescale*cscale'
Cw_en_pu_b4 en_pu_b4 vss '0.15f*wirescale*cscale'
Cw_data_b4 data_b4 vss '0.15f*wirescale*cscale'
Cw_aoi4_a aoi4_a vss '0.15f*wirescale*cscale'
Cw_aoi4_c aoi4_c vss '0.15f*wirescale*cscale'
Cw_aoi4_t aoi4_t vss '0.15f*wirescale*cscale'
Cw_pull_down_b4 pull_down_b4 vss '0.15f*wirescale*cscale'
Cw_nand4_s nand4_s vss '0.15f*wirescale*cscale'
Cw_gn4 gn4 vss '0.15f*wirescale*cscale'
Cw_pull_up4 pull_up4 vss '0.15f*wirescale*cscale'
Cw_nor4_s nor4_s vss '0.15f*wirescale*cscale'
Cw_gp4 gp4 vss '0.15f*wirescale*cscale'
Cw_post_b5 post_b5 vss '0.15f*wirescale*cscale'
Cw_en_pu_b5 en_pu_b5 vss '0.15f*wirescale*cscale'
Cw_data_b5 data_b5 vss '0.15f*wirescale*cscale'
Cw_aoi5_a aoi5_a vss '0.15f*wirescale*cscale'
Cw_aoi5_c aoi5_c vss '0.15f*wirescale*cscale'
Cw_aoi5_t aoi5_t vss '0.15f*wirescale*cscale'
Cw_pull_down_b5 pull_down_b5 vss '0.15f*wirescale*cscale'
Cw_nand5_s nand5_s vss '0.15f*wirescale*cscale'
Cw_gn5 gn5 vss '0.15f*wirescale*cscale'
Cw_pull_up5 pull_up5 vss '0.15f*wirescale*cscale'
Cw_nor5_s nor5_s vss '0.15f*wirescale*cscale'
Cw_gp5 gp5 vss '0.15f*wirescale*cscale'
Cw_post_b6 post_b6 vss '0.15f*wirescale*cscale'
Cw_en_pu_b6 en_pu_b6 vss '0.15f*wirescale*cscale'
Cw_data_b6 data_b6 vss '0.15f*wirescale*cscale'
Cw_aoi6_a aoi6_a vss '0.15f*wirescale*cscale'
Cw_aoi6_c aoi6_c vss '0.15f*wirescale*cscale'
Cw_aoi6_t aoi6_t vss '0.15f*wirescale*cscale'
Cw_pull_down_b6 pull_down_b6 vss '0.15f*wirescale*cscale'
Cw_nand6_s nand6_s vss '0.15f*wirescale*cscale'
Cw_gn6 gn6 vss '0.15f*wirescale*cscale'
Cw_pull_up6 pull_up6 vss '0.15f*wirescale*cscale'
Cw_nor6_s nor6_s vss '0.15f*wirescale*cscale'
Cw_gp6 gp6 vss '0.15f*wirescale*cscale'
.ends predriver
