* div8
.subckt div8 ck en ck8 vdd vss
.ends div8
