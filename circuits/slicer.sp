* slicer
.subckt slicer inp inm ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal q qb vdd vss

* control inverters
Ncal_p calb cal vdd vdd pmos_rvt l=20n nfin=1 $ static control
Ncal_n calb cal vss vss nmos_rvt l=20n nfin=1 $ static control
Nsign_p signb trim6 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsign_n signb trim6 vss vss nmos_rvt l=20n nfin=1 $ static control

* pad switch, open during calibration
Npad_n inp calb ip vss nmos_slvt l=20n nfin=1 $ smallest fin, loads the pad
Npad_p inp cal ip vdd pmos_slvt l=20n nfin=1 $ smallest fin, loads the pad

* calibration switch, ties the positive gate to the reference
Ncal_tn inm cal ip vss nmos_slvt l=20n nfin=1 $ matches the pad switch
Ncal_tp inm calb ip vdd pmos_slvt l=20n nfin=1 $ matches the pad switch

* reference side copies of both switches, one always on and one always off, so both gates see the same load and kickback
Nref_n inm vdd im vss nmos_slvt l=20n nfin=1 $ matches the pad switch
Nref_p inm vss im vdd pmos_slvt l=20n nfin=1 $ matches the pad switch
Ndum_n inm vss im vss nmos_slvt l=20n nfin=1 $ matches the open calibration switch
Ndum_p inm vdd im vdd pmos_slvt l=20n nfin=1 $ matches the open calibration switch

* StrongARM latch
Ntail tail ck vss vss nmos_lvt l=20n nfin=6 $ sets the integration current
Nin_p dp ip tail vss nmos_slvt l=20n nfin=4 $ low threshold for a 0.4 V common mode
Nin_m dm im tail vss nmos_slvt l=20n nfin=4 $ low threshold for a 0.4 V common mode
Nlat_np xp xm dp vss nmos_lvt l=20n nfin=3 $ regeneration
Nlat_nm xm xp dm vss nmos_lvt l=20n nfin=3 $ regeneration
Nlat_pp xp xm vdd vdd pmos_lvt l=20n nfin=2 $ regeneration
Nlat_pm xm xp vdd vdd pmos_lvt l=20n nfin=2 $ regeneration
Npre_dp dp ck vdd vdd pmos_lvt l=20n nfin=2 $ restores dp in half a period at ss with doubled wires
Npre_dm dm ck vdd vdd pmos_lvt l=20n nfin=2 $ restores dm in half a period at ss with doubled wires
Npre_xp xp ck vdd vdd pmos_lvt l=20n nfin=2 $ full swing node
Npre_xm xm ck vdd vdd pmos_lvt l=20n nfin=2 $ full swing node

* offset trim, sign and 6-bit magnitude, MOS capacitors on one integration node
* trim6 low loads dp and raises the trip point, trim6 high loads dm and lowers it.
* A capacitor gate sees its full channel when its control net is low and only overlap when it is high.
* The capacitors are lvt, which keeps the LSB at ff under 4.5 mV while ss keeps 40 mV of span.
* Drain and source both sit on the control net. A floating drain put its overlap in series with the
* drain wire, which removed a larger share from the large capacitors and overweighted the MSB.
* One inverter of the same size drives each control net for either sign, so a code of zero loads both sides alike.

* bit 0
Nbit0_p tb0 trim0 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nbit0_n tb0 trim0 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel0p_p1 y0pa tb0 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel0p_p2 y0p trim6 y0pa vdd pmos_rvt l=20n nfin=1 $ static control
Nsel0p_n1 y0p tb0 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel0p_n2 y0p trim6 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel0m_p1 y0ma tb0 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel0m_p2 y0m signb y0ma vdd pmos_rvt l=20n nfin=1 $ static control
Nsel0m_n1 y0m tb0 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel0m_n2 y0m signb vss vss nmos_rvt l=20n nfin=1 $ static control
Nen0p_p en0p y0p vdd vdd pmos_rvt l=20n nfin=1 $ holds the capacitor channel through the kick
Nen0p_n en0p y0p vss vss nmos_lvt l=20n nfin=1 $ holds the capacitor channel through the kick
Nen0m_p en0m y0m vdd vdd pmos_rvt l=20n nfin=1 $ holds the capacitor channel through the kick
Nen0m_n en0m y0m vss vss nmos_lvt l=20n nfin=1 $ holds the capacitor channel through the kick
Ncap0_p en0p dp en0p vss nmos_lvt l=20n nfin=1 $ trim weight 1
Ncap0_m en0m dm en0m vss nmos_lvt l=20n nfin=1 $ trim weight 1

* bit 1
Nbit1_p tb1 trim1 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nbit1_n tb1 trim1 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel1p_p1 y1pa tb1 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel1p_p2 y1p trim6 y1pa vdd pmos_rvt l=20n nfin=1 $ static control
Nsel1p_n1 y1p tb1 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel1p_n2 y1p trim6 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel1m_p1 y1ma tb1 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel1m_p2 y1m signb y1ma vdd pmos_rvt l=20n nfin=1 $ static control
Nsel1m_n1 y1m tb1 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel1m_n2 y1m signb vss vss nmos_rvt l=20n nfin=1 $ static control
Nen1p_p en1p y1p vdd vdd pmos_rvt l=20n nfin=1 $ holds the capacitor channel through the kick
Nen1p_n en1p y1p vss vss nmos_lvt l=20n nfin=1 $ holds the capacitor channel through the kick
Nen1m_p en1m y1m vdd vdd pmos_rvt l=20n nfin=1 $ holds the capacitor channel through the kick
Nen1m_n en1m y1m vss vss nmos_lvt l=20n nfin=1 $ holds the capacitor channel through the kick
Ncap1_p en1p dp en1p vss nmos_lvt l=20n nfin=2 $ trim weight 2
Ncap1_m en1m dm en1m vss nmos_lvt l=20n nfin=2 $ trim weight 2

* bit 2
Nbit2_p tb2 trim2 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nbit2_n tb2 trim2 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel2p_p1 y2pa tb2 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel2p_p2 y2p trim6 y2pa vdd pmos_rvt l=20n nfin=1 $ static control
Nsel2p_n1 y2p tb2 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel2p_n2 y2p trim6 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel2m_p1 y2ma tb2 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel2m_p2 y2m signb y2ma vdd pmos_rvt l=20n nfin=1 $ static control
Nsel2m_n1 y2m tb2 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel2m_n2 y2m signb vss vss nmos_rvt l=20n nfin=1 $ static control
Nen2p_p en2p y2p vdd vdd pmos_rvt l=20n nfin=1 $ holds the capacitor channel through the kick
Nen2p_n en2p y2p vss vss nmos_lvt l=20n nfin=2 $ holds the capacitor channel through the kick
Nen2m_p en2m y2m vdd vdd pmos_rvt l=20n nfin=1 $ holds the capacitor channel through the kick
Nen2m_n en2m y2m vss vss nmos_lvt l=20n nfin=2 $ holds the capacitor channel through the kick
Ncap2_p en2p dp en2p vss nmos_lvt l=20n nfin=4 $ trim weight 4
Ncap2_m en2m dm en2m vss nmos_lvt l=20n nfin=4 $ trim weight 4

* bit 3
Nbit3_p tb3 trim3 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nbit3_n tb3 trim3 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel3p_p1 y3pa tb3 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel3p_p2 y3p trim6 y3pa vdd pmos_rvt l=20n nfin=1 $ static control
Nsel3p_n1 y3p tb3 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel3p_n2 y3p trim6 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel3m_p1 y3ma tb3 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel3m_p2 y3m signb y3ma vdd pmos_rvt l=20n nfin=1 $ static control
Nsel3m_n1 y3m tb3 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel3m_n2 y3m signb vss vss nmos_rvt l=20n nfin=1 $ static control
Nen3p_p en3p y3p vdd vdd pmos_rvt l=20n nfin=2 $ holds the capacitor channel through the kick
Nen3p_n en3p y3p vss vss nmos_lvt l=20n nfin=4 $ holds the capacitor channel through the kick
Nen3m_p en3m y3m vdd vdd pmos_rvt l=20n nfin=2 $ holds the capacitor channel through the kick
Nen3m_n en3m y3m vss vss nmos_lvt l=20n nfin=4 $ holds the capacitor channel through the kick
Ncap3_p en3p dp en3p vss nmos_lvt l=20n nfin=8 $ trim weight 8
Ncap3_m en3m dm en3m vss nmos_lvt l=20n nfin=8 $ trim weight 8

* bit 4
Nbit4_p tb4 trim4 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nbit4_n tb4 trim4 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel4p_p1 y4pa tb4 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel4p_p2 y4p trim6 y4pa vdd pmos_rvt l=20n nfin=1 $ static control
Nsel4p_n1 y4p tb4 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel4p_n2 y4p trim6 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel4m_p1 y4ma tb4 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel4m_p2 y4m signb y4ma vdd pmos_rvt l=20n nfin=1 $ static control
Nsel4m_n1 y4m tb4 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel4m_n2 y4m signb vss vss nmos_rvt l=20n nfin=1 $ static control
Nen4p_p en4p y4p vdd vdd pmos_rvt l=20n nfin=4 $ holds the capacitor channel through the kick
Nen4p_n en4p y4p vss vss nmos_lvt l=20n nfin=8 $ holds the capacitor channel through the kick
Nen4m_p en4m y4m vdd vdd pmos_rvt l=20n nfin=4 $ holds the capacitor channel through the kick
Nen4m_n en4m y4m vss vss nmos_lvt l=20n nfin=8 $ holds the capacitor channel through the kick
Ncap4_p en4p dp en4p vss nmos_lvt l=20n nfin=16 $ trim weight 16
Ncap4_m en4m dm en4m vss nmos_lvt l=20n nfin=16 $ trim weight 16

* bit 5
Nbit5_p tb5 trim5 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nbit5_n tb5 trim5 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel5p_p1 y5pa tb5 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel5p_p2 y5p trim6 y5pa vdd pmos_rvt l=20n nfin=1 $ static control
Nsel5p_n1 y5p tb5 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel5p_n2 y5p trim6 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel5m_p1 y5ma tb5 vdd vdd pmos_rvt l=20n nfin=1 $ static control
Nsel5m_p2 y5m signb y5ma vdd pmos_rvt l=20n nfin=1 $ static control
Nsel5m_n1 y5m tb5 vss vss nmos_rvt l=20n nfin=1 $ static control
Nsel5m_n2 y5m signb vss vss nmos_rvt l=20n nfin=1 $ static control
Nen5p_p en5p y5p vdd vdd pmos_rvt l=20n nfin=8 $ holds the capacitor channel through the kick
Nen5p_n en5p y5p vss vss nmos_lvt l=20n nfin=16 $ holds the capacitor channel through the kick
Nen5m_p en5m y5m vdd vdd pmos_rvt l=20n nfin=8 $ holds the capacitor channel through the kick
Nen5m_n en5m y5m vss vss nmos_lvt l=20n nfin=16 $ holds the capacitor channel through the kick
Ncap5_p en5p dp en5p vss nmos_lvt l=20n nfin=32 $ trim weight 32
Ncap5_m en5m dm en5m vss nmos_lvt l=20n nfin=32 $ trim weight 32

* output inverters, equal loads on both latch outputs in every state
Ninv_pp sp xp vdd vdd pmos_lvt l=20n nfin=2 $ fast set edge
Ninv_pn sp xp vss vss nmos_lvt l=20n nfin=2 $ fast set edge
Ninv_mp rm xm vdd vdd pmos_lvt l=20n nfin=2 $ fast reset edge
Ninv_mn rm xm vss vss nmos_lvt l=20n nfin=2 $ fast reset edge

* output latch, l pulled up straight from xp and down through rm
Ndrv_lp l xp vdd vdd pmos_lvt l=20n nfin=2 $ direct set
Ndrv_ln l rm vss vss nmos_lvt l=20n nfin=2 $ reset
Ndrv_bp lb xm vdd vdd pmos_lvt l=20n nfin=2 $ direct reset
Ndrv_bn lb sp vss vss nmos_lvt l=20n nfin=2 $ set

* keeper, holds the decision while both latch outputs are precharged
Nkeep_lp l lb vdd vdd pmos_rvt l=20n nfin=1 $ weak, overdriven by the drivers
Nkeep_ln l lb vss vss nmos_rvt l=20n nfin=1 $ weak, overdriven by the drivers
Nkeep_bp lb l vdd vdd pmos_rvt l=20n nfin=1 $ weak, overdriven by the drivers
Nkeep_bn lb l vss vss nmos_rvt l=20n nfin=1 $ weak, overdriven by the drivers

* output inverters, so the load on q and qb never reaches the latch outputs
Nout_qp q lb vdd vdd pmos_lvt l=20n nfin=3 $ drives the demultiplexer input
Nout_qn q lb vss vss nmos_lvt l=20n nfin=2 $ drives the demultiplexer input
Nout_bp qb l vdd vdd pmos_lvt l=20n nfin=3 $ matches q
Nout_bn qb l vss vss nmos_lvt l=20n nfin=2 $ matches q

* wire loads
Cw_calb calb vss '0.15f*wirescale*cscale'
Cw_signb signb vss '0.15f*wirescale*cscale'
Cw_tb0 tb0 vss '0.15f*wirescale*cscale'
Cw_y0pa y0pa vss '0.15f*wirescale*cscale'
Cw_y0p y0p vss '0.15f*wirescale*cscale'
Cw_en0p en0p vss '0.15f*wirescale*cscale'
Cw_y0ma y0ma vss '0.15f*wirescale*cscale'
Cw_y0m y0m vss '0.15f*wirescale*cscale'
Cw_en0m en0m vss '0.15f*wirescale*cscale'
Cw_tb1 tb1 vss '0.15f*wirescale*cscale'
Cw_y1pa y1pa vss '0.15f*wirescale*cscale'
Cw_y1p y1p vss '0.15f*wirescale*cscale'
Cw_en1p en1p vss '0.15f*wirescale*cscale'
Cw_y1ma y1ma vss '0.15f*wirescale*cscale'
Cw_y1m y1m vss '0.15f*wirescale*cscale'
Cw_en1m en1m vss '0.15f*wirescale*cscale'
Cw_tb2 tb2 vss '0.15f*wirescale*cscale'
Cw_y2pa y2pa vss '0.15f*wirescale*cscale'
Cw_y2p y2p vss '0.15f*wirescale*cscale'
Cw_en2p en2p vss '0.15f*wirescale*cscale'
Cw_y2ma y2ma vss '0.15f*wirescale*cscale'
Cw_y2m y2m vss '0.15f*wirescale*cscale'
Cw_en2m en2m vss '0.15f*wirescale*cscale'
Cw_tb3 tb3 vss '0.15f*wirescale*cscale'
Cw_y3pa y3pa vss '0.15f*wirescale*cscale'
Cw_y3p y3p vss '0.15f*wirescale*cscale'
Cw_en3p en3p vss '0.15f*wirescale*cscale'
Cw_y3ma y3ma vss '0.15f*wirescale*cscale'
Cw_y3m y3m vss '0.15f*wirescale*cscale'
Cw_en3m en3m vss '0.15f*wirescale*cscale'
Cw_tb4 tb4 vss '0.15f*wirescale*cscale'
Cw_y4pa y4pa vss '0.15f*wirescale*cscale'
Cw_y4p y4p vss '0.15f*wirescale*cscale'
Cw_en4p en4p vss '0.15f*wirescale*cscale'
Cw_y4ma y4ma vss '0.15f*wirescale*cscale'
Cw_y4m y4m vss '0.15f*wirescale*cscale'
Cw_en4m en4m vss '0.15f*wirescale*cscale'
Cw_tb5 tb5 vss '0.15f*wirescale*cscale'
Cw_y5pa y5pa vss '0.15f*wirescale*cscale'
Cw_y5p y5p vss '0.15f*wirescale*cscale'
Cw_en5p en5p vss '0.15f*wirescale*cscale'
Cw_y5ma y5ma vss '0.15f*wirescale*cscale'
Cw_y5m y5m vss '0.15f*wirescale*cscale'
Cw_en5m en5m vss '0.15f*wirescale*cscale'
Cw_ip ip vss '0.15f*wirescale*cscale'
Cw_im im vss '0.15f*wirescale*cscale'
Cw_tail tail vss '0.15f*wirescale*cscale'
Cw_dp dp vss '0.15f*wirescale*cscale'
Cw_dm dm vss '0.15f*wirescale*cscale'
Cw_xp xp vss '0.15f*wirescale*cscale'
Cw_xm xm vss '0.15f*wirescale*cscale'
Cw_sp sp vss '0.15f*wirescale*cscale'
Cw_rm rm vss '0.15f*wirescale*cscale'
Cw_l l vss '0.15f*wirescale*cscale'
Cw_lb lb vss '0.15f*wirescale*cscale'
Cw_q q vss '0.15f*wirescale*cscale'
Cw_qb qb vss '0.15f*wirescale*cscale'
.ends slicer
