impedance known answer: 40 ohm to ground and 60 ohm to VDDQ, swept like benches/char_z.sp
Vvddq vddq 0 0.7
Vfraction fraction 0 0.5
Bpad padsource 0 V='0.7*v(fraction)'
Vsense_pd padsource pad_pd 0
Vsense_odt padsource pad_odt 0
Rpd pad_pd 0 40
Rodt pad_odt vddq 60
.control
dc vfraction 0.2 0.8 0.01
set wr_singlescale
set wr_vecnames
wrdata z.txt v(pad_pd) i(vsense_pd) v(pad_odt) i(vsense_odt)
.endc
.end
