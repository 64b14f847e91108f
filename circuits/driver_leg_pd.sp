* pull-down leg
.subckt driver_leg_pd g code0 code1 code2 code3 code4 code5 pad vss

* series resistor and data switch
Rseries pad upper '80*rscale'
Nswitch upper g middle vss nmos_slvt l=20n nfin=240 $ keeps its drop small while its source rises to 0.3 V

* triode device, base and binary fingers
Nbase middle g vss vss nmos_slvt l=20n nfin=20 $ code 0 still reaches 240 ohm at ff
Ntrim0 middle code0 vss vss nmos_slvt l=20n nfin=1 $ LSB, about 2 % at tt
Ntrim1 middle code1 vss vss nmos_slvt l=20n nfin=2 $ binary weight
Ntrim2 middle code2 vss vss nmos_slvt l=20n nfin=4 $ binary weight
Ntrim3 middle code3 vss vss nmos_slvt l=20n nfin=8 $ binary weight
Ntrim4 middle code4 vss vss nmos_slvt l=20n nfin=16 $ binary weight
Ntrim5 middle code5 vss vss nmos_slvt l=20n nfin=32 $ MSB, ss lands near code 50

* diode across the triode device
Ndiode middle middle vss vss nmos_slvt l=20n nfin=80 $ slvt so that it conducts from 0.25 V, sized for flat impedance at tt and ss

* wire loads
Cw_pad pad vss '0.15f*wirescale*cscale'
Cw_upper upper vss '0.15f*wirescale*cscale'
Cw_middle middle vss '0.15f*wirescale*cscale'
.ends driver_leg_pd
