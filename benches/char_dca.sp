characterisation: duty-cycle adjuster, odd edge at every code
.include header.spice
.include cells.spice
.include kitcells.spice
.include circuits/dca.sp
.include mismatch.spice
.include dca_stimulus.spice

* supplies
Vrx_vdd vdd_rx 0 {vdd}
Vbench  vdd_b  0 {vdd}

* delay line outputs through kit inverters fed by inverted sources
Xdrv_e 0 vdd_b ine_src ine INVx4_ASAP7_75t_R
Xdrv_o 0 vdd_b ino_src ino INVx4_ASAP7_75t_R
Cw_ine ine 0 '0.15f*wirescale*cscale'
Cw_ino ino 0 '0.15f*wirescale*cscale'

* code bits through about the output resistance of a small register flop
Rdc0 dc0_src dc0 2k
Rdc1 dc1_src dc1 2k
Rdc2 dc2_src dc2 2k
Rdc3 dc3_src dc3 2k
Cw_dc0 dc0 0 '0.15f*wirescale*cscale'
Cw_dc1 dc1 0 '0.15f*wirescale*cscale'
Cw_dc2 dc2 0 '0.15f*wirescale*cscale'
Cw_dc3 dc3 0 '0.15f*wirescale*cscale'

* the lane's adjuster
Xdca ine ino dc0 dc1 dc2 dc3 clk_e clk_o vdd_rx 0 dca_xdca

* next stage as gate loads: slicer clock input, div8 and demux8 clock inverters
Nslice_en ck_se clk_e 0 0 nmos_lvt l=20n nfin=6
Nslice_ep ck_se clk_e vdd_rx vdd_rx pmos_lvt l=20n nfin=6
Nslice_on ck_so clk_o 0 0 nmos_lvt l=20n nfin=6
Nslice_op ck_so clk_o vdd_rx vdd_rx pmos_lvt l=20n nfin=6
Ndiv_n ck_div clk_e 0 0 nmos_rvt l=20n nfin=2
Ndiv_p ck_div clk_e vdd_rx vdd_rx pmos_rvt l=20n nfin=2
Nde_n ck_de clk_e 0 0 nmos_rvt l=20n nfin=2
Nde_p ck_de clk_e vdd_rx vdd_rx pmos_rvt l=20n nfin=2
Ndo_n ck_do clk_o 0 0 nmos_rvt l=20n nfin=2
Ndo_p ck_do clk_o vdd_rx vdd_rx pmos_rvt l=20n nfin=2
Cw_ck_se ck_se 0 '0.15f*wirescale*cscale'
Cw_ck_so ck_so 0 '0.15f*wirescale*cscale'
Cw_ck_div ck_div 0 '0.15f*wirescale*cscale'
Cw_ck_de ck_de 0 '0.15f*wirescale*cscale'
Cw_ck_do ck_do 0 '0.15f*wirescale*cscale'

.options reltol=1e-3
.control
save time v(ine) v(ino) v(clk_e) v(clk_o)
run
write dca.raw
rusage time
echo "fig dca_done = 1"
.endc
.end
