strobe delay line: every code in one transient
.include header.spice
.include cells.spice
.include kitcells.spice
.include delay_stimulus.spice

* supplies, the line on its own source
Vdd vdd 0 'vdd'
Vline vline 0 'vdd'
Vss vss 0 0

* strobe bursts through kit inverters and a strobe wire stub
Xsrc1 vss vdd src srcb INVx2_ASAP7_75t_R
Xsrc2 vss vdd srcb drive INVx4_ASAP7_75t_R
Rwire drive in '50*rscale'
Cwire drive vss '5f*wirescale*cscale'

* code bits from register flops through their output resistance
Rc0 c0src code0 '2k*rscale'
Rc1 c1src code1 '2k*rscale'
Rc2 c2src code2 '2k*rscale'
Rc3 c3src code3 '2k*rscale'
Rc4 c4src code4 '2k*rscale'
Rc5 c5src code5 '2k*rscale'
Rc6 c6src code6 '2k*rscale'

* line under test
Xline in code0 code1 code2 code3 code4 code5 code6 out outb vline vss delay_line

* next stages as equal gate loads: slicer clock input (tail and precharge devices),
* the two-fin clock inverters of div8 and demux8, and each demux8's ck8 sampling inverter on outb
Nload_se_n vss out vss vss nmos_lvt l=20n nfin=6
Nload_se_p vdd out vdd vdd pmos_lvt l=20n nfin=6
Nload_div_n vss out vss vss nmos_rvt l=20n nfin=2
Nload_div_p vdd out vdd vdd pmos_rvt l=20n nfin=2
Nload_de_n vss out vss vss nmos_rvt l=20n nfin=2
Nload_de_p vdd out vdd vdd pmos_rvt l=20n nfin=2
Nload_so_n vss outb vss vss nmos_lvt l=20n nfin=6
Nload_so_p vdd outb vdd vdd pmos_lvt l=20n nfin=6
Nload_do_n vss outb vss vss nmos_rvt l=20n nfin=2
Nload_do_p vdd outb vdd vdd pmos_rvt l=20n nfin=2
Nload_des_n vss outb vss vss nmos_rvt l=20n nfin=2
Nload_des_p vdd outb vdd vdd pmos_rvt l=20n nfin=2
Nload_dos_n vss outb vss vss nmos_rvt l=20n nfin=2
Nload_dos_p vdd outb vdd vdd pmos_rvt l=20n nfin=2
Cw_out out vss '2f*wirescale*cscale'
Cw_outb outb vss '2f*wirescale*cscale'

* Newton tolerance three times the default: edge times move by less than
* 0.01 ps on a short run at ff, and the run takes a tenth less CPU time
.options reltol=3e-3

.save v(in) v(out) v(outb)

.control
run
write delay.raw v(in) v(out) v(outb)
echo "fig delay_done = 1"
.endc
.end
