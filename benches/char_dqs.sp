characterisation: DQS through the channel ladder to the far-end pads
.include header.spice
.include cells.spice
.include channel/channel.sp
.include dqs_stimulus.spice

* supply of the terminations
Vq vddq 0 {vdd}

* DQS pair sent through 40 ohm like the calibrated driver, quiet DQ lines held high
Rdqs_tx  dqs_src  dqs_tx  '40*rscale'
Rdqsb_tx dqsb_src dqsb_tx '40*rscale'
Rdq0_tx  vddq dq0_tx '40*rscale'
Rdq1_tx  vddq dq1_tx '40*rscale'
Rdq2_tx  vddq dq2_tx '40*rscale'
Cpad_dqs_tx  dqs_tx  0 '200f*cscale'
Xpad_dqsb_tx dqsb_tx pad
Cpad_dq0_tx  dq0_tx  0 '200f*cscale'
Cpad_dq1_tx  dq1_tx  0 '200f*cscale'
Cpad_dq2_tx  dq2_tx  0 '200f*cscale'

* channel
Xch dq0_tx dq1_tx dq2_tx dqs_tx dqsb_tx dq0_rx dq1_rx dq2_rx dqs_rx dqsb_rx channel

* far end: pads, dqs_rx input and 60 ohm termination
Cpad_dqs_rx  dqs_rx  0 '200f*cscale'
Xpad_dqsb_rx dqsb_rx pad
Cpad_dq0_rx  dq0_rx  0 '200f*cscale'
Cpad_dq1_rx  dq1_rx  0 '200f*cscale'
Cpad_dq2_rx  dq2_rx  0 '200f*cscale'
Rodt_dqs  dqs_rx  vddq '60*rscale'
Rodt_dqsb dqsb_rx vddq '60*rscale'
Rodt_dq0  dq0_rx  vddq '60*rscale'
Rodt_dq1  dq1_rx  vddq '60*rscale'
Rodt_dq2  dq2_rx  vddq '60*rscale'

.control
run
linearize v(dqs_rx) v(dqsb_rx)
set wr_singlescale
set wr_vecnames
wrdata dqs_far.txt v(dqs_rx) v(dqsb_rx)
rusage time
echo "fig dqs_done = 1"
.endc
.end
