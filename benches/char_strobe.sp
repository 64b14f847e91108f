characterisation: strobe path from the channel's DQS far end
.include header.spice
.include cells.spice
.include kitcells.spice
.include mismatch.spice
.include strobe_stimulus.spice

* supplies
Vs_vdd    vdd_s  0 {vdd}
Vrx_vdd   vdd_rx 0 {vdd}
Vothers   vdd_o  0 {vdd}
Vbench    vdd_b  0 {vdd}
Vq        vddq   0 {vdd}

* DQS pair as the channel delivers it, replayed behind the far end's own impedance
* The pad, the termination and the line are inside the replayed waveform, which
* fundq/characterise.py takes from the ladder run of benches/char_dqs.sp.
Rdqs_far  dqs_far  dqs_rx  '27*rscale'
Rdqsb_far dqsb_far dqsb_rx '27*rscale'

* strobe receiver and its tree across the slice, the lane's own instances
Xben 0 vdd_b en_src en_s INVx2_ASAP7_75t_R
Xdqs dqs_rx dqsb_rx en_s strobe vdd_s 0 dqs_rx_xdqs
.include strobe_wire.spice

* delay line of the lane's bit
Xdl w16 cd0 cd1 cd2 cd3 cd4 cd5 cd6 clk_e clk_o vdd_rx 0 delay_line_xdl

* next stage as gate loads: slicer clock input, div8 and demux8 clock inverters, and the
* ck8 sampling clock inverter of each demux8 on clk_o
* The slicer's clock drives a six-fin tail and six fins of precharge devices.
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
save time v(dqs_rx) v(dqsb_rx) v(en_s) v(strobe) v(w16) v(clk_e) v(clk_o)
run
write strobe.raw
rusage time
echo "fig strobe_done = 1"
.endc
.end
