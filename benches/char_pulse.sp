characterisation: pulse and crosstalk responses at the victim's receive pad
.include header.spice
.include cells.spice
.include channel/channel.sp
.include pulse_stimulus.spice

* supply of the quiet drivers and the terminations
Vq vddq 0 {vdd}

* one channel a driven line: victim dq1, near aggressor dq0, far aggressor dq2
* Each driven line takes one low bit through 40 ohm, the other lines stay high through 40 ohm.
* The driver and termination stand for the legs after ZQ calibration, which sets them to
* 40 and 60 ohm at every corner, so they are fixed and do not follow rscale.
.subckt pulse_case src0 src1 src2 victim vddq
Rtx0 src0 n0 40
Rtx1 src1 n1 40
Rtx2 src2 n2 40
Rtxs vddq ns 40
Rtxsb vddq nsb 40
Xpn0 n0 pad
Xpn1 n1 pad
Xpn2 n2 pad
Xpns ns pad
Xpnsb nsb pad
Xline n0 n1 n2 ns nsb f0 victim f2 fs fsb channel
Xpf0 f0 pad
Xpf1 victim pad
Xpf2 f2 pad
Xpfs fs pad
Xpfsb fsb pad
Rodt0 f0 vddq 60
Rodt1 victim vddq 60
Rodt2 f2 vddq 60
Rodts fs vddq 60
Rodtsb fsb vddq 60
.ends pulse_case

Xmain vddq bit vddq rx_main vddq pulse_case
Xnear bit vddq vddq rx_near vddq pulse_case
Xfar vddq vddq bit rx_far vddq pulse_case

.control
run
linearize v(rx_main) v(rx_near) v(rx_far)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(rx_main) v(rx_near) v(rx_far)
rusage time
echo "fig pulse_done = 1"
.endc
.end
