lane: one DQ bit and its strobe at 12 Gb/s
.include header.spice
.include cells.spice
.include kitcells.spice
.include circuits/driver.sp
.include circuits/dca.sp
.include channel/channel.sp
.include lane_stimulus.spice
.include lane_codes.spice
.include lane_mismatch.spice

* supplies, one source per share of the energy
Vtx_vdd   vdd_tx  0 {vdd}
Vtx_vddq  vddq_tx 0 {vdd}
Vrx_vdd   vdd_rx  0 {vdd}
Vrx_vddq  vddq_rx 0 {vdd}
Vs_vdd    vdd_s   0 {vdd}
Vs_vddq   vddq_s  0 {vdd}
Vtx_buf   vdd_tb  0 {vdd}
Vs_buf    vdd_sb  0 {vdd}
Vbench    vdd_b   0 {vdd}
Vothers   vdd_o   0 {vdd}
Vagg      vddq_a  0 {vdd}

* transmit clock and byte buffers, kit inverters fed by inverted sources
Xbck   0 vdd_tb ck_src   ck    INVx4_ASAP7_75t_R
Xbckb  0 vdd_tb ckb_src  ckb   INVx4_ASAP7_75t_R
Xbp0   0 vdd_tb ph0_src  ph0   INVx4_ASAP7_75t_R
Xbp90  0 vdd_tb ph90_src ph90  INVx4_ASAP7_75t_R
Xbp180 0 vdd_tb ph180_src ph180 INVx4_ASAP7_75t_R
Xbp270 0 vdd_tb ph270_src ph270 INVx4_ASAP7_75t_R
Xbd0 0 vdd_tb d0_src d0 INVx2_ASAP7_75t_R
Xbd1 0 vdd_tb d1_src d1 INVx2_ASAP7_75t_R
Xbd2 0 vdd_tb d2_src d2 INVx2_ASAP7_75t_R
Xbd3 0 vdd_tb d3_src d3 INVx2_ASAP7_75t_R
Xbd4 0 vdd_tb d4_src d4 INVx2_ASAP7_75t_R
Xbd5 0 vdd_tb d5_src d5 INVx2_ASAP7_75t_R
Xbd6 0 vdd_tb d6_src d6 INVx2_ASAP7_75t_R
Xbd7 0 vdd_tb d7_src d7 INVx2_ASAP7_75t_R
Cwck   ck    0 '0.15f*wirescale*cscale'
Cwckb  ckb   0 '0.15f*wirescale*cscale'
Cwp0   ph0   0 '0.15f*wirescale*cscale'
Cwp90  ph90  0 '0.15f*wirescale*cscale'
Cwp180 ph180 0 '0.15f*wirescale*cscale'
Cwp270 ph270 0 '0.15f*wirescale*cscale'
Cwd0 d0 0 '0.15f*wirescale*cscale'
Cwd1 d1 0 '0.15f*wirescale*cscale'
Cwd2 d2 0 '0.15f*wirescale*cscale'
Cwd3 d3 0 '0.15f*wirescale*cscale'
Cwd4 d4 0 '0.15f*wirescale*cscale'
Cwd5 d5 0 '0.15f*wirescale*cscale'
Cwd6 d6 0 '0.15f*wirescale*cscale'
Cwd7 d7 0 '0.15f*wirescale*cscale'

* strobe clock buffers, on the strobe side so that a sixteenth of them counts
Xsck   0 vdd_sb ck_src   cks    INVx4_ASAP7_75t_R
Xsckb  0 vdd_sb ckb_src  ckbs   INVx4_ASAP7_75t_R
Xsp0   0 vdd_sb ph0_src  ph0s   INVx4_ASAP7_75t_R
Xsp90  0 vdd_sb ph90_src ph90s  INVx4_ASAP7_75t_R
Xsp180 0 vdd_sb ph180_src ph180s INVx4_ASAP7_75t_R
Xsp270 0 vdd_sb ph270_src ph270s INVx4_ASAP7_75t_R
Cwcks   cks    0 '0.15f*wirescale*cscale'
Cwckbs  ckbs   0 '0.15f*wirescale*cscale'
Cwp0s   ph0s   0 '0.15f*wirescale*cscale'
Cwp90s  ph90s  0 '0.15f*wirescale*cscale'
Cwp180s ph180s 0 '0.15f*wirescale*cscale'
Cwp270s ph270s 0 '0.15f*wirescale*cscale'

* DQ transmitter
Xser  d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vdd_tx 0 ser2to1
Xmain q0 q1 q2 q3 ph0 ph90 ph180 ph270 dmain q1r vdd_tx 0 ser4to1
* post stream takes the held q1 to keep slot 6 on the old word
Xpost q3 q0 q1r q2 ph0 ph90 ph180 ph270 dpost q1r_post vdd_tx 0 ser4to1
Xpre  dmain dpost
+ vdd_tx vdd_tx vdd_tx vdd_tx vdd_tx vdd_tx 0
+ vdd_tx vdd_tx vdd_tx vdd_tx vdd_tx vdd_tx 0
+ post0 post1 post2 post3 post4 post5 post6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd_tx 0 predriver
Xdrv  gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 cpd0 cpd1 cpd2 cpd3 cpd4 cpd5 pad_tx vddq_tx 0 driver
Xpad_tx pad_tx pad

* DQS transmitter, pattern 1010
Xsers  s0 s1 s2 s3 s4 s5 s6 s7 cks ckbs sq0 sq1 sq2 sq3 vdd_s 0 ser2to1
Xmains sq0 sq1 sq2 sq3 ph0s ph90s ph180s ph270s sdat sq1r vdd_s 0 ser4to1
Xpres  sdat 0
+ vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0
+ vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0
+ 0 0 0 0 0 0 0
+ sgp0 sgp1 sgp2 sgp3 sgp4 sgp5 sgp6 sgn0 sgn1 sgn2 sgn3 sgn4 sgn5 sgn6 vdd_s 0 predriver
Xdrvs  sgp0 sgp1 sgp2 sgp3 sgp4 sgp5 sgp6 sgn0 sgn1 sgn2 sgn3 sgn4 sgn5 sgn6
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 cpd0 cpd1 cpd2 cpd3 cpd4 cpd5 dqs_tx vddq_s 0 driver
* DQSB takes the inverse of the same stream through the pre-driver's post path
Xpresb  0 sdat
+ vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0
+ vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0
+ vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s
+ sbgp0 sbgp1 sbgp2 sbgp3 sbgp4 sbgp5 sbgp6 sbgn0 sbgn1 sbgn2 sbgn3 sbgn4 sbgn5 sbgn6 vdd_s 0 predriver
Xdrvsb  sbgp0 sbgp1 sbgp2 sbgp3 sbgp4 sbgp5 sbgp6 sbgn0 sbgn1 sbgn2 sbgn3 sbgn4 sbgn5 sbgn6
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 cpd0 cpd1 cpd2 cpd3 cpd4 cpd5 dqsb_tx vddq_s 0 driver
Xpad_dqs_tx  dqs_tx  pad
Xpad_dqsb_tx dqsb_tx pad

* aggressors, bench sources swinging like a 40 ohm driver
Ragg0 agg0_src pad_agg0 40
Ragg2 agg2_src pad_agg2 40
Xpad_agg0 pad_agg0 pad
Xpad_agg2 pad_agg2 pad

* channel
Xch pad_agg0 pad_tx pad_agg2 dqs_tx dqsb_tx far_agg0 pad_rx far_agg2 dqs_rx dqsb_rx channel

* aggressor terminations
Xpad_far0 far_agg0 pad
Xpad_far2 far_agg2 pad
Rterm0 far_agg0 vddq_a 60
Rterm2 far_agg2 vddq_a 60

* DQ receiver: termination, reference, two slicers
Xpad_rx pad_rx pad
Xodt 0 0 0 0 vdd_rx vdd_rx vdd_rx 0 0 0 0 0 0 0
+ ru0 ru1 ru2 ru3 ru4 ru5 0 0 0 0 0 0 pad_rx vddq_rx 0 driver
Xvref cv0 cv1 cv2 cv3 cv4 cv5 vref vddq_rx 0 vref_dac
Xse pad_rx vref clk_e te0 te1 te2 te3 te4 te5 te6 0 qe qeb vdd_rx 0 slicer
Xso pad_rx vref clk_o to0 to1 to2 to3 to4 to5 to6 0 qo qob vdd_rx 0 slicer

* strobe: termination, receiver, wire across the slice
Xpad_dqs_rx  dqs_rx  pad
Xpad_dqsb_rx dqsb_rx pad
Xodts 0 0 0 0 vdd_s vdd_s vdd_s 0 0 0 0 0 0 0
+ ru0 ru1 ru2 ru3 ru4 ru5 0 0 0 0 0 0 dqs_rx vddq_s 0 driver
Xodtsb 0 0 0 0 vdd_s vdd_s vdd_s 0 0 0 0 0 0 0
+ ru0 ru1 ru2 ru3 ru4 ru5 0 0 0 0 0 0 dqsb_rx vddq_s 0 driver
Xben 0 vdd_b en_src en_s INVx2_ASAP7_75t_R
Cwen en_s 0 '0.15f*wirescale*cscale'
Xdqs dqs_rx dqsb_rx en_s strobe vdd_s 0 dqs_rx
.include lane_wire.spice

* this bit: delay line, divider, demultiplexers
Xdl w16 cd0 cd1 cd2 cd3 cd4 cd5 cd6 clk_el clk_ol vdd_rx 0 delay_line
* slicer clocks, the odd edge moved by the trained adjuster code
Xdca clk_el clk_ol dc0 dc1 dc2 dc3 clk_e clk_o vdd_rx 0 dca
* div_en from the logic, launched on the word clock
Xb8 0 vdd_b en8_src en8 INVx2_ASAP7_75t_R
Cwen8 en8 0 '0.15f*wirescale*cscale'
Xdiv clk_e en8 ck8 ck8e vdd_rx 0 div8
Xde qe clk_e clk_o ck8e e0 e1 e2 e3 e4 e5 e6 e7 vdd_rx 0 demux8
Xdo qo clk_o clk_o ck8e o0 o1 o2 o3 o4 o5 o6 o7 vdd_rx 0 demux8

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

.control
save time v(pad_tx) v(pad_rx) v(vref) v(dmain) v(dpost) v(clk_e) v(clk_o) v(strobe) v(ck8) v(qe) v(qo)
+ v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
+ v(dqs_rx) v(dqsb_rx) v(far_agg0) v(far_agg2) v(pad_agg0) v(pad_agg2)
+ i(vtx_vdd) i(vtx_vddq) i(vrx_vdd) i(vrx_vddq) i(vs_vdd) i(vs_vddq) i(vtx_buf) i(vs_buf)
run
write lane.raw
rusage all
echo "fig lane_done = 1"
.endc
.end
