* pull-up leg
.subckt driver_leg_pu g code0 code1 code2 code3 code4 code5 pad vddq

* The code inputs are active low (finger k is on when codek = 0) because the
* leg has no vdd for an inverter. Wire loads return to vddq, the only supply here.

* series resistor and data switch
Rseries pad upper '95*rscale' $ a larger linear share keeps the leg flat with 0.8x resistors
Nswitch upper g middle vddq pmos_slvt l=20n nfin=240 $ keeps its drop small while its source falls by 0.3 V

* triode device, base and binary fingers
Nbase middle g vddq vddq pmos_slvt l=20n nfin=23 $ ff lands near code 8 and ss near code 56
Ntrim0 middle code0 vddq vddq pmos_slvt l=20n nfin=2 $ LSB of 2 fins, since the PMOS spread needs 126 fins of range
Ntrim1 middle code1 vddq vddq pmos_slvt l=20n nfin=4 $ binary weight
Ntrim2 middle code2 vddq vddq pmos_slvt l=20n nfin=8 $ binary weight
Ntrim3 middle code3 vddq vddq pmos_slvt l=20n nfin=16 $ binary weight
Ntrim4 middle code4 vddq vddq pmos_slvt l=20n nfin=32 $ binary weight
Ntrim5 middle code5 vddq vddq pmos_slvt l=20n nfin=64 $ MSB

* diode across the triode device
Ndiode middle middle vddq vddq pmos_slvt l=20n nfin=160 $ slvt so that it conducts early, sized for flat impedance at ss with 0.8x resistors

* wire loads
Cw_pad pad vddq '0.15f*wirescale*cscale'
Cw_upper upper vddq '0.15f*wirescale*cscale'
Cw_middle middle vddq '0.15f*wirescale*cscale'
.ends driver_leg_pu
