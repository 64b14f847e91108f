characterisation: delay line increments from the strobe wire's recorded edge
.include header.spice
.include cells.spice
.include kitcells.spice
.include mismatch.spice
.include line_stimulus.spice

* supplies
Vrx_vdd vdd_rx 0 {vdd}
Vbench  vdd_b  0 {vdd}

* strobe wire end as the strobe path run recorded it, behind the wire's last segment
Rwire w16_src w16 'wire_segment_ohm*rscale'

* code bits through about the output resistance of a small register flop
Rcd0 cd0_src cd0 2k
Rcd1 cd1_src cd1 2k
Rcd2 cd2_src cd2 2k
Rcd3 cd3_src cd3 2k
Rcd4 cd4_src cd4 2k
Rcd5 cd5_src cd5 2k
Rcd6 cd6_src cd6 2k
Cw_cd0 cd0 0 '0.15f*wirescale*cscale'
Cw_cd1 cd1 0 '0.15f*wirescale*cscale'
Cw_cd2 cd2 0 '0.15f*wirescale*cscale'
Cw_cd3 cd3 0 '0.15f*wirescale*cscale'
Cw_cd4 cd4 0 '0.15f*wirescale*cscale'
Cw_cd5 cd5 0 '0.15f*wirescale*cscale'
Cw_cd6 cd6 0 '0.15f*wirescale*cscale'

* delay line of the lane's bit
Xdl w16 cd0 cd1 cd2 cd3 cd4 cd5 cd6 clk_e clk_o vdd_rx 0 delay_line_xdl

* next stage as gate loads, as in the strobe path deck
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
Ndes_n ck_des clk_o 0 0 nmos_rvt l=20n nfin=2
Ndes_p ck_des clk_o vdd_rx vdd_rx pmos_rvt l=20n nfin=2
Ndos_n ck_dos clk_o 0 0 nmos_rvt l=20n nfin=2
Ndos_p ck_dos clk_o vdd_rx vdd_rx pmos_rvt l=20n nfin=2
Cw_ck_se ck_se 0 '0.15f*wirescale*cscale'
Cw_ck_so ck_so 0 '0.15f*wirescale*cscale'
Cw_ck_div ck_div 0 '0.15f*wirescale*cscale'
Cw_ck_de ck_de 0 '0.15f*wirescale*cscale'
Cw_ck_do ck_do 0 '0.15f*wirescale*cscale'
Cw_ck_des ck_des 0 '0.15f*wirescale*cscale'
Cw_ck_dos ck_dos 0 '0.15f*wirescale*cscale'

.options reltol=1e-3
.control
save time v(w16) v(clk_e) v(clk_o)
run
write line.raw
rusage time
echo "fig line_done = 1"
.endc
.end
