* divide by eight
.subckt div8 ck en ck8 ck8e vdd vss

* local clock
* The flops take ckc and ckd, so that ckb drives little beyond ckc. The slave of j0 opens its PMOS on ckb,
* a stage earlier, which is safe because d0 changes only after j3 has switched.
Nckin ckb ck vss vss nmos_rvt l=20n nfin=2 $ two fins, small load on the delay line
Nckip ckb ck vdd vdd pmos_rvt l=20n nfin=2 $ two fins, small load on the delay line
Nckcn ckc ckb vss vss nmos_rvt l=20n nfin=4 $ drives six flops and ckd
Nckcp ckc ckb vdd vdd pmos_rvt l=20n nfin=4 $ drives six flops and ckd
Nckdn ckd ckc vss vss nmos_rvt l=20n nfin=4 $ drives six flops
Nckdp ckd ckc vdd vdd pmos_rvt l=20n nfin=4 $ drives six flops

* synchronise the enable on two flops
Nsync1_t1n sync1_m ckd en vss nmos_rvt l=20n nfin=1 $ minimum size
Nsync1_t1p sync1_m ckc en vdd pmos_rvt l=20n nfin=1 $ minimum size
Nsync1_i1n sync1_mb sync1_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nsync1_i1p sync1_mb sync1_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nsync1_i2n sync1_mf sync1_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nsync1_i2p sync1_mf sync1_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nsync1_t2n sync1_m ckc sync1_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nsync1_t2p sync1_m ckd sync1_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nsync1_t3n sync1_s ckc sync1_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nsync1_t3p sync1_s ckd sync1_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nsync1_i3n sync1 sync1_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nsync1_i3p sync1 sync1_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nsync1_i4n sync1_sf sync1 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nsync1_i4p sync1_sf sync1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nsync1_t4n sync1_s ckd sync1_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nsync1_t4p sync1_s ckc sync1_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nsync2_t1n sync2_m ckd sync1 vss nmos_rvt l=20n nfin=1 $ minimum size
Nsync2_t1p sync2_m ckc sync1 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nsync2_i1n sync2_mb sync2_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nsync2_i1p sync2_mb sync2_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nsync2_i2n sync2_mf sync2_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nsync2_i2p sync2_mf sync2_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nsync2_t2n sync2_m ckc sync2_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nsync2_t2p sync2_m ckd sync2_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nsync2_t3n sync2_s ckc sync2_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nsync2_t3p sync2_s ckd sync2_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nsync2_i3n sync2 sync2_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nsync2_i3p sync2 sync2_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nsync2_i4n sync2_sf sync2 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nsync2_i4p sync2_sf sync2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nsync2_t4n sync2_s ckd sync2_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nsync2_t4p sync2_s ckc sync2_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch

* Johnson counter, cleared while the synchronised enable is low
Ng0n1 d0b sync2 g0_x vss nmos_rvt l=20n nfin=1 $ minimum size
Ng0n2 g0_x j3_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Ng0p1 d0b sync2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng0p2 d0b j3_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng0in d0 d0b vss vss nmos_rvt l=20n nfin=1 $ minimum size
Ng0ip d0 d0b vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng1n1 d1b sync2 g1_x vss nmos_rvt l=20n nfin=1 $ minimum size
Ng1n2 g1_x j0 vss vss nmos_rvt l=20n nfin=1 $ minimum size
Ng1p1 d1b sync2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng1p2 d1b j0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng1in d1 d1b vss vss nmos_rvt l=20n nfin=1 $ minimum size
Ng1ip d1 d1b vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng2n1 d2b sync2 g2_x vss nmos_rvt l=20n nfin=1 $ minimum size
Ng2n2 g2_x j1 vss vss nmos_rvt l=20n nfin=1 $ minimum size
Ng2p1 d2b sync2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng2p2 d2b j1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng2in d2 d2b vss vss nmos_rvt l=20n nfin=1 $ minimum size
Ng2ip d2 d2b vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng3n1 d3b sync2 g3_x vss nmos_rvt l=20n nfin=1 $ minimum size
Ng3n2 g3_x j2 vss vss nmos_rvt l=20n nfin=1 $ minimum size
Ng3p1 d3b sync2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng3p2 d3b j2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Ng3in d3 d3b vss vss nmos_rvt l=20n nfin=1 $ minimum size
Ng3ip d3 d3b vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj0_t1n j0_m ckd d0 vss nmos_rvt l=20n nfin=1 $ minimum size
Nj0_t1p j0_m ckc d0 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj0_i1n j0_mb j0_m vss vss nmos_rvt l=20n nfin=3 $ drives the slave and the word clock tap
Nj0_i1p j0_mb j0_m vdd vdd pmos_rvt l=20n nfin=3 $ drives the slave and the word clock tap
Nj0_i2n j0_mf j0_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nj0_i2p j0_mf j0_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nj0_t2n j0_m ckc j0_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nj0_t2p j0_m ckd j0_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nj0_t3n j0_s ckc j0_mb vss nmos_rvt l=20n nfin=3 $ also drives the word clock tap
Nj0_t3p j0_s ckb j0_mb vdd pmos_rvt l=20n nfin=3 $ opens on ckb, a stage ahead of ckd
Nj0_i3n j0 j0_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nj0_i3p j0 j0_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj0_i4n j0_sf j0 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nj0_i4p j0_sf j0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nj0_t4n j0_s ckd j0_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nj0_t4p j0_s ckc j0_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nj1_t1n j1_m ckd d1 vss nmos_rvt l=20n nfin=1 $ minimum size
Nj1_t1p j1_m ckc d1 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj1_i1n j1_mb j1_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nj1_i1p j1_mb j1_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj1_i2n j1_mf j1_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nj1_i2p j1_mf j1_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nj1_t2n j1_m ckc j1_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nj1_t2p j1_m ckd j1_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nj1_t3n j1_s ckc j1_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nj1_t3p j1_s ckd j1_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj1_i3n j1 j1_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nj1_i3p j1 j1_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj1_i4n j1_sf j1 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nj1_i4p j1_sf j1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nj1_t4n j1_s ckd j1_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nj1_t4p j1_s ckc j1_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nj2_t1n j2_m ckd d2 vss nmos_rvt l=20n nfin=1 $ minimum size
Nj2_t1p j2_m ckc d2 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj2_i1n j2_mb j2_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nj2_i1p j2_mb j2_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj2_i2n j2_mf j2_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nj2_i2p j2_mf j2_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nj2_t2n j2_m ckc j2_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nj2_t2p j2_m ckd j2_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nj2_t3n j2_s ckc j2_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nj2_t3p j2_s ckd j2_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj2_i3n j2 j2_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nj2_i3p j2 j2_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj2_i4n j2_sf j2 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nj2_i4p j2_sf j2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nj2_t4n j2_s ckd j2_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nj2_t4p j2_s ckc j2_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nj3_t1n j3_m ckd d3 vss nmos_rvt l=20n nfin=1 $ minimum size
Nj3_t1p j3_m ckc d3 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj3_i1n j3_mb j3_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nj3_i1p j3_mb j3_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj3_i2n j3_mf j3_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nj3_i2p j3_mf j3_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nj3_t2n j3_m ckc j3_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nj3_t2p j3_m ckd j3_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nj3_t3n j3_s ckc j3_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nj3_t3p j3_s ckd j3_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj3_i3n j3 j3_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nj3_i3p j3 j3_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nj3_i4n j3_sf j3 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nj3_i4p j3_sf j3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nj3_t4n j3_s ckd j3_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nj3_t4p j3_s ckc j3_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch

* word clock driver, tapped from the slave node so that j0's own loads stay off the path
Nout0n ck8a j0_s vss vss nmos_rvt l=20n nfin=2 $ light load on the slave node
Nout0p ck8a j0_s vdd vdd pmos_rvt l=20n nfin=2 $ light load on the slave node
Nout1n ck8b ck8a vss vss nmos_rvt l=20n nfin=4 $ taper of two
Nout1p ck8b ck8a vdd vdd pmos_rvt l=20n nfin=4 $ taper of two
Nout2n ck8 ck8b vss vss nmos_rvt l=20n nfin=8 $ the FIFO clock and wire
Nout2p ck8 ck8b vdd vdd pmos_rvt l=20n nfin=8 $ the FIFO clock and wire

* early word clock for demux8
* j3's slave node holds the value that j0 takes on the next rising edge, so ck8e leads ck8 by one
* strobe cycle. It stays high while the counter is cleared, where ck8 stays low.
Nearly0n ck8x j3_s vss vss nmos_rvt l=20n nfin=1 $ one fin, light load on the counter's feedback node
Nearly0p ck8x j3_s vdd vdd pmos_rvt l=20n nfin=1 $ one fin, light load on the counter's feedback node
Nearly1n ck8e ck8x vss vss nmos_rvt l=20n nfin=2 $ two demux8 and wire
Nearly1p ck8e ck8x vdd vdd pmos_rvt l=20n nfin=2 $ two demux8 and wire

* wire loads
Cw_ckb ckb vss '0.15f*wirescale*cscale'
Cw_ckc ckc vss '0.15f*wirescale*cscale'
Cw_ckd ckd vss '0.15f*wirescale*cscale'
Cw_sync1_m sync1_m vss '0.15f*wirescale*cscale'
Cw_sync1_mb sync1_mb vss '0.15f*wirescale*cscale'
Cw_sync1_mf sync1_mf vss '0.15f*wirescale*cscale'
Cw_sync1_s sync1_s vss '0.15f*wirescale*cscale'
Cw_sync1 sync1 vss '0.15f*wirescale*cscale'
Cw_sync1_sf sync1_sf vss '0.15f*wirescale*cscale'
Cw_sync2_m sync2_m vss '0.15f*wirescale*cscale'
Cw_sync2_mb sync2_mb vss '0.15f*wirescale*cscale'
Cw_sync2_mf sync2_mf vss '0.15f*wirescale*cscale'
Cw_sync2_s sync2_s vss '0.15f*wirescale*cscale'
Cw_sync2 sync2 vss '0.15f*wirescale*cscale'
Cw_sync2_sf sync2_sf vss '0.15f*wirescale*cscale'
Cw_d0b d0b vss '0.15f*wirescale*cscale'
Cw_g0_x g0_x vss '0.15f*wirescale*cscale'
Cw_d0 d0 vss '0.15f*wirescale*cscale'
Cw_d1b d1b vss '0.15f*wirescale*cscale'
Cw_g1_x g1_x vss '0.15f*wirescale*cscale'
Cw_d1 d1 vss '0.15f*wirescale*cscale'
Cw_d2b d2b vss '0.15f*wirescale*cscale'
Cw_g2_x g2_x vss '0.15f*wirescale*cscale'
Cw_d2 d2 vss '0.15f*wirescale*cscale'
Cw_d3b d3b vss '0.15f*wirescale*cscale'
Cw_g3_x g3_x vss '0.15f*wirescale*cscale'
Cw_d3 d3 vss '0.15f*wirescale*cscale'
Cw_j0_m j0_m vss '0.15f*wirescale*cscale'
Cw_j0_mb j0_mb vss '0.15f*wirescale*cscale'
Cw_j0_mf j0_mf vss '0.15f*wirescale*cscale'
Cw_j0_s j0_s vss '0.15f*wirescale*cscale'
Cw_j0 j0 vss '0.15f*wirescale*cscale'
Cw_j0_sf j0_sf vss '0.15f*wirescale*cscale'
Cw_j1_m j1_m vss '0.15f*wirescale*cscale'
Cw_j1_mb j1_mb vss '0.15f*wirescale*cscale'
Cw_j1_mf j1_mf vss '0.15f*wirescale*cscale'
Cw_j1_s j1_s vss '0.15f*wirescale*cscale'
Cw_j1 j1 vss '0.15f*wirescale*cscale'
Cw_j1_sf j1_sf vss '0.15f*wirescale*cscale'
Cw_j2_m j2_m vss '0.15f*wirescale*cscale'
Cw_j2_mb j2_mb vss '0.15f*wirescale*cscale'
Cw_j2_mf j2_mf vss '0.15f*wirescale*cscale'
Cw_j2_s j2_s vss '0.15f*wirescale*cscale'
Cw_j2 j2 vss '0.15f*wirescale*cscale'
Cw_j2_sf j2_sf vss '0.15f*wirescale*cscale'
Cw_j3_m j3_m vss '0.15f*wirescale*cscale'
Cw_j3_mb j3_mb vss '0.15f*wirescale*cscale'
Cw_j3_mf j3_mf vss '0.15f*wirescale*cscale'
Cw_j3_s j3_s vss '0.15f*wirescale*cscale'
Cw_j3 j3 vss '0.15f*wirescale*cscale'
Cw_j3_sf j3_sf vss '0.15f*wirescale*cscale'
Cw_ck8a ck8a vss '0.15f*wirescale*cscale'
Cw_ck8b ck8b vss '0.15f*wirescale*cscale'
Cw_ck8 ck8 vss '0.15f*wirescale*cscale'
Cw_ck8x ck8x vss '0.15f*wirescale*cscale'
Cw_ck8e ck8e vss '0.15f*wirescale*cscale'
.ends div8
