segment case: the lane's channel with its victim and two aggressors
.include header.spice
.include cells.spice
.include channel/channel.sp
.include segment_stimulus.spice

Vddq vddq 0 'vdd'

* drivers, 40 ohm
Rtx tx_src pad_tx 40
Ragg0 agg0_src pad_agg0 40
Ragg2 agg2_src pad_agg2 40
Rdqs vddq dqs_tx 40
Rdqsb vddq dqsb_tx 40

Xch pad_agg0 pad_tx pad_agg2 dqs_tx dqsb_tx far_agg0 pad_rx far_agg2 dqs_rx dqsb_rx channel

* terminations, 60 ohm
Rodt pad_rx vddq 60
Rodt0 far_agg0 vddq 60
Rodt2 far_agg2 vddq 60
Rodts dqs_rx vddq 60
Rodtsb dqsb_rx vddq 60

* pads
Xp1 pad_tx pad
Xp2 pad_agg0 pad
Xp3 pad_agg2 pad
Xp4 pad_rx pad
Xp5 far_agg0 pad
Xp6 far_agg2 pad

.control
save time v(pad_rx)
run
write segment.raw
echo "fig segment_done = 1"
.endc
.end
