characterisation: serializer jitter, main and post streams
.include header.spice
.include cells.spice
.include kitcells.spice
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

* serializers as the lane has them
Xser2 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vser 0 ser2to1
Xmain q0 q1 q2 q3 ph0 ph90 ph180 ph270 dout q1r vser 0 ser4to1
Xpost q3 q0 q1r q2 ph0 ph90 ph180 ph270 dpost q1r_post vser 0 ser4to1

* load each output like the pre-driver input
Xload_dout0 0 vbench dout dout_load0 INVx2_ASAP7_75t_R
Xload_dout1 0 vbench dout dout_load1 INVx2_ASAP7_75t_R
Xload_dout2 0 vbench dout dout_load2 INVx2_ASAP7_75t_R
Xload_dpost0 0 vbench dpost dpost_load0 INVx2_ASAP7_75t_R
Xload_dpost1 0 vbench dpost dpost_load1 INVx2_ASAP7_75t_R
Xload_dpost2 0 vbench dpost dpost_load2 INVx2_ASAP7_75t_R

.options reltol=1e-3
.control
save time v(dout) v(dpost)
run
write ser.raw
rusage time
echo "fig ser_done = 1"
.endc
.end
