characterisation: serializer jitter and odd-UI shift, DQ main and post streams and the DQS pair
.include header.spice
.include cells.spice
.include kitcells.spice
.include circuits/driver.sp
.include mismatch.spice
.include ser_stimulus.spice

* supplies, the serializers on their own source
Vbench vbench 0 {vdd}
Vser vser 0 {vdd}

* clocks and bytes through kit inverters, so every source is written inverted
Xdrive_ck 0 vbench ck_s ck INVx2_ASAP7_75t_R
Xdrive_ckb 0 vbench ckb_s ckb INVx2_ASAP7_75t_R
Xdrive_ph0 0 vbench ph0_s ph0 INVx2_ASAP7_75t_R
Xdrive_ph90 0 vbench ph90_s ph90 INVx2_ASAP7_75t_R
Xdrive_ph180 0 vbench ph180_s ph180 INVx2_ASAP7_75t_R
Xdrive_ph270 0 vbench ph270_s ph270 INVx2_ASAP7_75t_R
Xdrive_d0 0 vbench d0_s d0 INVx2_ASAP7_75t_R
Xdrive_d1 0 vbench d1_s d1 INVx2_ASAP7_75t_R
Xdrive_d2 0 vbench d2_s d2 INVx2_ASAP7_75t_R
Xdrive_d3 0 vbench d3_s d3 INVx2_ASAP7_75t_R
Xdrive_d4 0 vbench d4_s d4 INVx2_ASAP7_75t_R
Xdrive_d5 0 vbench d5_s d5 INVx2_ASAP7_75t_R
Xdrive_d6 0 vbench d6_s d6 INVx2_ASAP7_75t_R
Xdrive_d7 0 vbench d7_s d7 INVx2_ASAP7_75t_R

* serializers as the lane has them, with the lane's draw
Xser  d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vser 0 ser2to1_xser
Xmain q0 q1 q2 q3 ph0 ph90 ph180 ph270 dout q1r vser 0 ser4to1_xmain
Xpost q3 q0 q1r q2 ph0 ph90 ph180 ph270 dpost q1r_post vser 0 ser4to1_xpost

* DQS serializer on clock buffers of its own as in the lane, its byte tied to the strobe pattern
Xsck   0 vbench ck_s    cks    INVx4_ASAP7_75t_R
Xsckb  0 vbench ckb_s   ckbs   INVx4_ASAP7_75t_R
Xsp0   0 vbench ph0_s   ph0s   INVx4_ASAP7_75t_R
Xsp90  0 vbench ph90_s  ph90s  INVx4_ASAP7_75t_R
Xsp180 0 vbench ph180_s ph180s INVx4_ASAP7_75t_R
Xsp270 0 vbench ph270_s ph270s INVx4_ASAP7_75t_R
Cwcks   cks    0 '0.15f*wirescale*cscale'
Cwckbs  ckbs   0 '0.15f*wirescale*cscale'
Cwp0s   ph0s   0 '0.15f*wirescale*cscale'
Cwp90s  ph90s  0 '0.15f*wirescale*cscale'
Cwp180s ph180s 0 '0.15f*wirescale*cscale'
Cwp270s ph270s 0 '0.15f*wirescale*cscale'
Xsers  s0 s1 s2 s3 s4 s5 s6 s7 cks ckbs sq0 sq1 sq2 sq3 vser 0 ser2to1_xsers
Xmains sq0 sq1 sq2 sq3 ph0s ph90s ph180s ph270s sdat sq1r vser 0 ser4to1_xmains

* DQS and DQSB pre-drivers and drivers as in the lane, into bench terminations
Vq vddq 0 {vdd}
Xpres  sdat 0
+ vser vser vser vser vser vser 0
+ vser vser vser vser vser vser 0
+ 0 0 0 0 0 0 0
+ sgp0 sgp1 sgp2 sgp3 sgp4 sgp5 sgp6 sgn0 sgn1 sgn2 sgn3 sgn4 sgn5 sgn6 vser 0 predriver_xpres
Xdrvs  sgp0 sgp1 sgp2 sgp3 sgp4 sgp5 sgp6 sgn0 sgn1 sgn2 sgn3 sgn4 sgn5 sgn6
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 cpd0 cpd1 cpd2 cpd3 cpd4 cpd5 dqs_tx vddq 0 driver_xdrvs
Xpresb  0 sdat
+ vser vser vser vser vser vser 0
+ vser vser vser vser vser vser 0
+ vser vser vser vser vser vser vser
+ sbgp0 sbgp1 sbgp2 sbgp3 sbgp4 sbgp5 sbgp6 sbgn0 sbgn1 sbgn2 sbgn3 sbgn4 sbgn5 sbgn6 vser 0 predriver_xpresb
Xdrvsb  sbgp0 sbgp1 sbgp2 sbgp3 sbgp4 sbgp5 sbgp6 sbgn0 sbgn1 sbgn2 sbgn3 sbgn4 sbgn5 sbgn6
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 cpd0 cpd1 cpd2 cpd3 cpd4 cpd5 dqsb_tx vddq 0 driver_xdrvsb
Xpad_dqs_tx  dqs_tx  pad
Xpad_dqsb_tx dqsb_tx pad
Rterm_dqs  dqs_tx  vddq 50
Rterm_dqsb dqsb_tx vddq 50

* load each output like the pre-driver input
Xload_dout0 0 vbench dout dout_load0 INVx2_ASAP7_75t_R
Xload_dout1 0 vbench dout dout_load1 INVx2_ASAP7_75t_R
Xload_dout2 0 vbench dout dout_load2 INVx2_ASAP7_75t_R
Xload_dpost0 0 vbench dpost dpost_load0 INVx2_ASAP7_75t_R
Xload_dpost1 0 vbench dpost dpost_load1 INVx2_ASAP7_75t_R
Xload_dpost2 0 vbench dpost dpost_load2 INVx2_ASAP7_75t_R

.options reltol=1e-3
.control
save time v(dout) v(dpost) v(sdat) v(dout_load0) v(dqs_tx) v(dqsb_tx)
run
write ser.raw
rusage time
echo "fig ser_done = 1"
.endc
.end
