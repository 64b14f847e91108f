characterisation: narrowest pulse through the delay line at its longest code
.include header.spice
.include cells.spice
.include kitcells.spice
.include mismatch.spice
.include line_pulse_stimulus.spice

* supplies
Vrx_vdd vdd_rx 0 {vdd}

* strobe through about the output resistance of dqs_rx
Rin in_src in 100
Cw_in in 0 '0.15f*wirescale*cscale'

* delay line of the lane's bit at code 127
Xdl in vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx out outb vdd_rx 0 delay_line_xdl

* next stage as gate loads, as in the strobe path deck
Nslice_en ck_se out 0 0 nmos_lvt l=20n nfin=6
Nslice_ep ck_se out vdd_rx vdd_rx pmos_lvt l=20n nfin=6
Nslice_on ck_so outb 0 0 nmos_lvt l=20n nfin=6
Nslice_op ck_so outb vdd_rx vdd_rx pmos_lvt l=20n nfin=6
Ndiv_n ck_div out 0 0 nmos_rvt l=20n nfin=2
Ndiv_p ck_div out vdd_rx vdd_rx pmos_rvt l=20n nfin=2
Nde_n ck_de out 0 0 nmos_rvt l=20n nfin=2
Nde_p ck_de out vdd_rx vdd_rx pmos_rvt l=20n nfin=2
Ndo_n ck_do outb 0 0 nmos_rvt l=20n nfin=2
Ndo_p ck_do outb vdd_rx vdd_rx pmos_rvt l=20n nfin=2
Cw_ck_se ck_se 0 '0.15f*wirescale*cscale'
Cw_ck_so ck_so 0 '0.15f*wirescale*cscale'
Cw_ck_div ck_div 0 '0.15f*wirescale*cscale'
Cw_ck_de ck_de 0 '0.15f*wirescale*cscale'
Cw_ck_do ck_do 0 '0.15f*wirescale*cscale'

.options reltol=1e-3
.control
save time v(in) v(out) v(outb)
run
write line_pulse.raw
rusage time
echo "fig line_pulse_done = 1"
.endc
.end
