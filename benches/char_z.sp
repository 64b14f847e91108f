characterisation: pull-down and termination impedance at the trained codes
.include header.spice
.include cells.spice
.include circuits/driver.sp
.include z_codes.spice

* supplies
Vvddq vddq 0 {vdd}
Vvdd vdd 0 {vdd}

* pad forced to a fraction of VDDQ
Vfraction fraction 0 0.5
Bpad padsource 0 V='vdd*v(fraction)'
Vsense_pd padsource pad_pd 0
Vsense_odt padsource pad_odt 0

* pull-down: legs 0 to 5 on as when driving a low bit, pull-up legs off
Xpulldown vddq vddq vddq vddq vddq vddq vddq vdd vdd vdd vdd vdd vdd 0
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 cpd0 cpd1 cpd2 cpd3 cpd4 cpd5 pad_pd vddq 0 driver

* termination: pull-up legs 0 to 3 on and the pull-down legs off, as the lane's receiver
Xodt 0 0 0 0 vdd vdd vdd 0 0 0 0 0 0 0
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 0 0 0 0 0 0 pad_odt vddq 0 driver

.control
dc vfraction 0.2 0.8 0.01
set wr_singlescale
set wr_vecnames
wrdata z.txt v(pad_pd) i(vsense_pd) v(pad_odt) i(vsense_odt)
rusage time
echo "fig z_done = 1"
.endc
.end
