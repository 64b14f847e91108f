* cells for the mismatch draw tests
.subckt inner a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1 $ small
Np y a vdd vdd pmos_rvt l=20n
+ nfin=2 $ continued line
Cw y vss '0.15f*wirescale*cscale'
.ends
.subckt outer a y vdd vss
Nin m a vss vss nmos_rvt l=20n nfin=1
Xi1 m y vdd vss inner
Xi2 m y2 vdd vss inner
.ends
