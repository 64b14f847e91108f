characterisation: div8 restart and the demux8 word timing
.include header.spice
.include cells.spice
.include kitcells.spice
.include mismatch.spice
.include rxdig_stimulus.spice

* supplies
Vrx vdd_rx 0 {vdd}
Vbench vdd_b 0 {vdd}

* strobe edges as the delay line gives them, data as the slicers give them, through kit inverters
Xout 0 vdd_b out_src out INVx2_ASAP7_75t_R
Xoutb 0 vdd_b outb_src outb INVx2_ASAP7_75t_R
Xeven 0 vdd_b even_src qe INVx2_ASAP7_75t_R
Xodd 0 vdd_b odd_src qo INVx2_ASAP7_75t_R
Xen 0 vdd_b en_src en8 INVx2_ASAP7_75t_R

* the lane's own divider and demultiplexers
Xdiv out en8 ck8 ck8e vdd_rx 0 div8_xdiv
Xde qe out outb ck8e e0 e1 e2 e3 e4 e5 e6 e7 vdd_rx 0 demux8_xde
Xdo qo outb outb ck8e o0 o1 o2 o3 o4 o5 o6 o7 vdd_rx 0 demux8_xdo

* FIFO inputs as loads
Xle0 0 vdd_b e0 le0 INVx1_ASAP7_75t_R
Xle1 0 vdd_b e1 le1 INVx1_ASAP7_75t_R
Xle2 0 vdd_b e2 le2 INVx1_ASAP7_75t_R
Xle3 0 vdd_b e3 le3 INVx1_ASAP7_75t_R
Xle4 0 vdd_b e4 le4 INVx1_ASAP7_75t_R
Xle5 0 vdd_b e5 le5 INVx1_ASAP7_75t_R
Xle6 0 vdd_b e6 le6 INVx1_ASAP7_75t_R
Xle7 0 vdd_b e7 le7 INVx1_ASAP7_75t_R
Xlo0 0 vdd_b o0 lo0 INVx1_ASAP7_75t_R
Xlo1 0 vdd_b o1 lo1 INVx1_ASAP7_75t_R
Xlo2 0 vdd_b o2 lo2 INVx1_ASAP7_75t_R
Xlo3 0 vdd_b o3 lo3 INVx1_ASAP7_75t_R
Xlo4 0 vdd_b o4 lo4 INVx1_ASAP7_75t_R
Xlo5 0 vdd_b o5 lo5 INVx1_ASAP7_75t_R
Xlo6 0 vdd_b o6 lo6 INVx1_ASAP7_75t_R
Xlo7 0 vdd_b o7 lo7 INVx1_ASAP7_75t_R
Xlck8 0 vdd_b ck8 lck8 INVx2_ASAP7_75t_R

.options reltol=1e-3
.control
save time v(out) v(outb) v(en8) v(ck8) v(ck8e) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
+ v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
run
write rxdig.raw
rusage time
echo "fig rxdig_done = 1"
.endc
.end
