* channel pulse response
.include header.spice
.include cells.spice
.include channel/channel.sp

.param ui=83.333p edge=20p start=100p
.param rdrive=40 rodt=60

* supply of the drivers and terminations
Vddq vddq 0 'vdd'

* victim driver, one low bit on a high background
Vsource source 0 pwl(0 'vdd' 'start' 'vdd' 'start+edge' 0 'start+ui' 0 'start+ui+edge' 'vdd')
Rdrive_dq1 source dq1_n 'rdrive'

* quiet drivers held high
Rdrive_dq0 vddq dq0_n 'rdrive'
Rdrive_dq2 vddq dq2_n 'rdrive'
Rdrive_dqs vddq dqs_n 'rdrive'
Rdrive_dqsb vddq dqsb_n 'rdrive'

* far-end termination
Rodt_dq0 vddq dq0_f 'rodt'
Rodt_dq1 vddq dq1_f 'rodt'
Rodt_dq2 vddq dq2_f 'rodt'
Rodt_dqs vddq dqs_f 'rodt'
Rodt_dqsb vddq dqsb_f 'rodt'

* pads at both ends
Xpad_dq0_n dq0_n pad
Xpad_dq1_n dq1_n pad
Xpad_dq2_n dq2_n pad
Xpad_dqs_n dqs_n pad
Xpad_dqsb_n dqsb_n pad
Xpad_dq0_f dq0_f pad
Xpad_dq1_f dq1_f pad
Xpad_dq2_f dq2_f pad
Xpad_dqs_f dqs_f pad
Xpad_dqsb_f dqsb_f pad

Xline dq0_n dq1_n dq2_n dqs_n dqsb_n dq0_f dq1_f dq2_f dqs_f dqsb_f channel

.control
tran 1p 3n

* check the pulse reached the far end
let far_min = 1e99
let far_rest = -1e99
meas tran far_min min v(dq1_f)
meas tran far_rest find v(dq1_f) at=50p
let depth = (far_rest - far_min)*1000
echo "fig pulse_far_peak_mv = $&depth"

* resample on the 1 ps grid for the FFT comparison
linearize v(source) v(dq1_n) v(dq0_f) v(dq1_f) v(dq2_f)
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.txt v(source) v(dq1_n) v(dq0_f) v(dq1_f) v(dq2_f)
.endc
.end
