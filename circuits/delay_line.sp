* strobe delay line
.subckt delay_line in code0 code1 code2 code3 code4 code5 code6 out outb vdd vss

* complements of the four MSBs
Ncode3in code3b code3 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ncode3ip code3b code3 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ncode4in code4b code4 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ncode4ip code4b code4 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ncode5in code5b code5 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ncode5ip code5b code5 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ncode6in code6b code6 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ncode6ip code6b code6 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* thermometer of code4 and code3
Nlo1an lo1 code4 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlo1ap lo1 code4b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlo1bn lo1 code4b code3 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlo1bp lo1 code4 code3 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlo3an lo3 code4 code3 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlo3ap lo3 code4b code3 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlo3bn lo3 code4b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlo3bp lo3 code4 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* thermometer of code5 to code3
Nmid1an mid1 code5 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid1ap mid1 code5b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid1bn mid1 code5b lo1 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid1bp mid1 code5 lo1 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid2an mid2 code5 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid2ap mid2 code5b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid2bn mid2 code5b code4 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid2bp mid2 code5 code4 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid3an mid3 code5 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid3ap mid3 code5b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid3bn mid3 code5b lo3 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid3bp mid3 code5 lo3 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid5an mid5 code5 lo1 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid5ap mid5 code5b lo1 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid5bn mid5 code5b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid5bp mid5 code5 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid6an mid6 code5 code4 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid6ap mid6 code5b code4 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid6bn mid6 code5b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid6bp mid6 code5 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid7an mid7 code5 lo3 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid7ap mid7 code5b lo3 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmid7bn mid7 code5b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmid7bp mid7 code5 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* thermometer of code6 to code3
Nth1an th1 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth1ap th1 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth1bn th1 code6b mid1 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth1bp th1 code6 mid1 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1in seg1b th1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1ip seg1b th1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1n seg1 seg1b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1p seg1 seg1b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth2an th2 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth2ap th2 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth2bn th2 code6b mid2 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth2bp th2 code6 mid2 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2in seg2b th2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2ip seg2b th2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2n seg2 seg2b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2p seg2 seg2b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth3an th3 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth3ap th3 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth3bn th3 code6b mid3 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth3bp th3 code6 mid3 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3in seg3b th3 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3ip seg3b th3 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3n seg3 seg3b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3p seg3 seg3b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth4an th4 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth4ap th4 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth4bn th4 code6b code5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth4bp th4 code6 code5 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4in seg4b th4 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4ip seg4b th4 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4n seg4 seg4b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4p seg4 seg4b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth5an th5 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth5ap th5 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth5bn th5 code6b mid5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth5bp th5 code6 mid5 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5in seg5b th5 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5ip seg5b th5 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5n seg5 seg5b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5p seg5 seg5b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth6an th6 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth6ap th6 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth6bn th6 code6b mid6 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth6bp th6 code6 mid6 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6in seg6b th6 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6ip seg6b th6 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6n seg6 seg6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6p seg6 seg6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth7an th7 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth7ap th7 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth7bn th7 code6b mid7 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth7bp th7 code6 mid7 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7in seg7b th7 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7ip seg7b th7 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7n seg7 seg7b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7p seg7 seg7b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg8in seg8b code6 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg8ip seg8b code6 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg8n seg8 seg8b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg8p seg8 seg8b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth9an th9 code6 mid1 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth9ap th9 code6b mid1 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth9bn th9 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth9bp th9 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9in seg9b th9 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9ip seg9b th9 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9n seg9 seg9b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9p seg9 seg9b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth10an th10 code6 mid2 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth10ap th10 code6b mid2 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth10bn th10 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth10bp th10 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10in seg10b th10 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10ip seg10b th10 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10n seg10 seg10b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10p seg10 seg10b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth11an th11 code6 mid3 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth11ap th11 code6b mid3 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth11bn th11 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth11bp th11 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11in seg11b th11 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11ip seg11b th11 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11n seg11 seg11b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11p seg11 seg11b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth12an th12 code6 code5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth12ap th12 code6b code5 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth12bn th12 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth12bp th12 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12in seg12b th12 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12ip seg12b th12 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12n seg12 seg12b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12p seg12 seg12b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth13an th13 code6 mid5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth13ap th13 code6b mid5 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth13bn th13 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth13bp th13 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13in seg13b th13 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13ip seg13b th13 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13n seg13 seg13b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13p seg13 seg13b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth14an th14 code6 mid6 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth14ap th14 code6b mid6 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth14bn th14 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth14bp th14 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14in seg14b th14 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14ip seg14b th14 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14n seg14 seg14b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14p seg14 seg14b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth15an th15 code6 mid7 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth15ap th15 code6b mid7 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nth15bn th15 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nth15bp th15 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15in seg15b th15 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15ip seg15b th15 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15n seg15 seg15b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15p seg15 seg15b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* buffer the binary LSBs
Nlsb0in lsb0b code0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb0ip lsb0b code0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb0n lsb0 lsb0b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb0p lsb0 lsb0b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb1in lsb1b code1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb1ip lsb1b code1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb1n lsb1 lsb1b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb1p lsb1 lsb1b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb2in lsb2b code2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb2ip lsb2b code2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb2n lsb2 lsb2b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb2p lsb2 lsb2b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* input stage
Ninn s0 in vss vss nmos_rvt l=20n nfin=1 $ one fin keeps the strobe wire load small
Ninp s0 in vdd vdd pmos_rvt l=20n nfin=1 $ one fin keeps the strobe wire load small
Nbufn s1 s0 vss vss nmos_rvt l=20n nfin=6 $ drives the first loaded stage
Nbufp s1 s0 vdd vdd pmos_rvt l=20n nfin=6 $ drives the first loaded stage

* LSB pair
Nst2n s2 s1 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst2p s2 s1 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nld0an s2 lsb0 ld0ax vss nmos_rvt l=20n nfin=1 $ one fin a unit keeps the units alike
Nld0ap s2 lsb0b ld0ax vdd pmos_rvt l=20n nfin=1 $ full swing on the load, so rise and fall see it alike
Nld0aoff ld0ax lsb0b vss vss nmos_rvt l=20n nfin=1 $ grounds an idle load, matched to the switch
Cld0a ld0ax vss '(1*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nld1an s2 lsb1 ld1ax vss nmos_rvt l=20n nfin=2 $ one fin a unit keeps the units alike
Nld1ap s2 lsb1b ld1ax vdd pmos_rvt l=20n nfin=2 $ full swing on the load, so rise and fall see it alike
Nld1aoff ld1ax lsb1b vss vss nmos_rvt l=20n nfin=2 $ grounds an idle load, matched to the switch
Cld1a ld1ax vss '(2*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nld2an s2 lsb2 ld2ax vss nmos_rvt l=20n nfin=4 $ one fin a unit keeps the units alike
Nld2ap s2 lsb2b ld2ax vdd pmos_rvt l=20n nfin=4 $ full swing on the load, so rise and fall see it alike
Nld2aoff ld2ax lsb2b vss vss nmos_rvt l=20n nfin=4 $ grounds an idle load, matched to the switch
Cld2a ld2ax vss '(4*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst3n s3 s2 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst3p s3 s2 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nld0bn s3 lsb0 ld0bx vss nmos_rvt l=20n nfin=1 $ one fin a unit keeps the units alike
Nld0bp s3 lsb0b ld0bx vdd pmos_rvt l=20n nfin=1 $ full swing on the load, so rise and fall see it alike
Nld0boff ld0bx lsb0b vss vss nmos_rvt l=20n nfin=1 $ grounds an idle load, matched to the switch
Cld0b ld0bx vss '(1*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nld1bn s3 lsb1 ld1bx vss nmos_rvt l=20n nfin=2 $ one fin a unit keeps the units alike
Nld1bp s3 lsb1b ld1bx vdd pmos_rvt l=20n nfin=2 $ full swing on the load, so rise and fall see it alike
Nld1boff ld1bx lsb1b vss vss nmos_rvt l=20n nfin=2 $ grounds an idle load, matched to the switch
Cld1b ld1bx vss '(2*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nld2bn s3 lsb2 ld2bx vss nmos_rvt l=20n nfin=4 $ one fin a unit keeps the units alike
Nld2bp s3 lsb2b ld2bx vdd pmos_rvt l=20n nfin=4 $ full swing on the load, so rise and fall see it alike
Nld2boff ld2bx lsb2b vss vss nmos_rvt l=20n nfin=4 $ grounds an idle load, matched to the switch
Cld2b ld2bx vss '(4*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 1
Nst4n s4 s3 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst4p s4 s3 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg1an s4 seg1 sg1ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg1ap s4 seg1b sg1ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg1aoff sg1ax seg1b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg1a sg1ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst5n s5 s4 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst5p s5 s4 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg1bn s5 seg1 sg1bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg1bp s5 seg1b sg1bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg1boff sg1bx seg1b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg1b sg1bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 2
Nst6n s6 s5 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst6p s6 s5 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg2an s6 seg2 sg2ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg2ap s6 seg2b sg2ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg2aoff sg2ax seg2b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg2a sg2ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst7n s7 s6 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst7p s7 s6 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg2bn s7 seg2 sg2bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg2bp s7 seg2b sg2bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg2boff sg2bx seg2b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg2b sg2bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 3
Nst8n s8 s7 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst8p s8 s7 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg3an s8 seg3 sg3ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg3ap s8 seg3b sg3ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg3aoff sg3ax seg3b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg3a sg3ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst9n s9 s8 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst9p s9 s8 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg3bn s9 seg3 sg3bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg3bp s9 seg3b sg3bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg3boff sg3bx seg3b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg3b sg3bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 4
Nst10n s10 s9 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst10p s10 s9 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg4an s10 seg4 sg4ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg4ap s10 seg4b sg4ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg4aoff sg4ax seg4b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg4a sg4ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst11n s11 s10 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst11p s11 s10 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg4bn s11 seg4 sg4bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg4bp s11 seg4b sg4bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg4boff sg4bx seg4b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg4b sg4bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 5
Nst12n s12 s11 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst12p s12 s11 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg5an s12 seg5 sg5ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg5ap s12 seg5b sg5ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg5aoff sg5ax seg5b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg5a sg5ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst13n s13 s12 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst13p s13 s12 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg5bn s13 seg5 sg5bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg5bp s13 seg5b sg5bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg5boff sg5bx seg5b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg5b sg5bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 6
Nst14n s14 s13 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst14p s14 s13 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg6an s14 seg6 sg6ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg6ap s14 seg6b sg6ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg6aoff sg6ax seg6b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg6a sg6ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst15n s15 s14 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst15p s15 s14 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg6bn s15 seg6 sg6bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg6bp s15 seg6b sg6bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg6boff sg6bx seg6b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg6b sg6bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 7
Nst16n s16 s15 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst16p s16 s15 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg7an s16 seg7 sg7ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg7ap s16 seg7b sg7ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg7aoff sg7ax seg7b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg7a sg7ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst17n s17 s16 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst17p s17 s16 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg7bn s17 seg7 sg7bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg7bp s17 seg7b sg7bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg7boff sg7bx seg7b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg7b sg7bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 8
Nst18n s18 s17 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst18p s18 s17 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg8an s18 seg8 sg8ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg8ap s18 seg8b sg8ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg8aoff sg8ax seg8b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg8a sg8ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst19n s19 s18 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst19p s19 s18 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg8bn s19 seg8 sg8bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg8bp s19 seg8b sg8bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg8boff sg8bx seg8b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg8b sg8bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 9
Nst20n s20 s19 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst20p s20 s19 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg9an s20 seg9 sg9ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg9ap s20 seg9b sg9ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg9aoff sg9ax seg9b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg9a sg9ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst21n s21 s20 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst21p s21 s20 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg9bn s21 seg9 sg9bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg9bp s21 seg9b sg9bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg9boff sg9bx seg9b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg9b sg9bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 10
Nst22n s22 s21 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst22p s22 s21 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg10an s22 seg10 sg10ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg10ap s22 seg10b sg10ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg10aoff sg10ax seg10b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg10a sg10ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst23n s23 s22 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst23p s23 s22 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg10bn s23 seg10 sg10bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg10bp s23 seg10b sg10bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg10boff sg10bx seg10b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg10b sg10bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 11
Nst24n s24 s23 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst24p s24 s23 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg11an s24 seg11 sg11ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg11ap s24 seg11b sg11ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg11aoff sg11ax seg11b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg11a sg11ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst25n s25 s24 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst25p s25 s24 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg11bn s25 seg11 sg11bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg11bp s25 seg11b sg11bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg11boff sg11bx seg11b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg11b sg11bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 12
Nst26n s26 s25 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst26p s26 s25 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg12an s26 seg12 sg12ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg12ap s26 seg12b sg12ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg12aoff sg12ax seg12b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg12a sg12ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst27n s27 s26 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst27p s27 s26 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg12bn s27 seg12 sg12bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg12bp s27 seg12b sg12bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg12boff sg12bx seg12b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg12b sg12bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 13
Nst28n s28 s27 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst28p s28 s27 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg13an s28 seg13 sg13ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg13ap s28 seg13b sg13ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg13aoff sg13ax seg13b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg13a sg13ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst29n s29 s28 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst29p s29 s28 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg13bn s29 seg13 sg13bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg13bp s29 seg13b sg13bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg13boff sg13bx seg13b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg13b sg13bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 14
Nst30n s30 s29 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst30p s30 s29 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg14an s30 seg14 sg14ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg14ap s30 seg14b sg14ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg14aoff sg14ax seg14b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg14a sg14ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst31n s31 s30 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst31p s31 s30 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg14bn s31 seg14 sg14bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg14bp s31 seg14b sg14bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg14boff sg14bx seg14b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg14b sg14bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* segment 15
Nst32n s32 s31 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst32p s32 s31 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg15an s32 seg15 sg15ax vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg15ap s32 seg15b sg15ax vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg15aoff sg15ax seg15b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg15a sg15ax vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'
Nst33n s33 s32 vss vss nmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nst33p s33 s32 vdd vdd pmos_rvt l=20n nfin=6 $ sets about 2 ps a unit at tt
Nsg15bn s33 seg15 sg15bx vss nmos_rvt l=20n nfin=8 $ one fin a unit keeps the units alike
Nsg15bp s33 seg15b sg15bx vdd pmos_rvt l=20n nfin=8 $ full swing on the load, so rise and fall see it alike
Nsg15boff sg15bx seg15b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Csg15b sg15bx vss '(8*(0.12f+0.15f*wirescale)-0.15f*wirescale)*cscale'

* phase splitter
Nspln split s33 vss vss nmos_rvt l=20n nfin=2 $ splitter, light load
Nsplp split s33 vdd vdd pmos_rvt l=20n nfin=2 $ splitter, light load
Noutn out split vss vss nmos_rvt l=20n nfin=4 $ slicer, div8 and demux8 clocks
Noutp out split vdd vdd pmos_rvt l=20n nfin=4 $ slicer, div8 and demux8 clocks
Ntgn s33 vdd pass vss nmos_rvt l=20n nfin=1 $ stands in for the splitter delay
Ntgp s33 vss pass vdd pmos_rvt l=20n nfin=1 $ stands in for the splitter delay
Noutbn outb pass vss vss nmos_rvt l=20n nfin=4 $ same as out for low skew
Noutbp outb pass vdd vdd pmos_rvt l=20n nfin=4 $ same as out for low skew

* wire loads
Cw_code3b code3b vss '0.15f*wirescale*cscale'
Cw_code4b code4b vss '0.15f*wirescale*cscale'
Cw_code5b code5b vss '0.15f*wirescale*cscale'
Cw_code6b code6b vss '0.15f*wirescale*cscale'
Cw_lo1 lo1 vss '0.15f*wirescale*cscale'
Cw_lo3 lo3 vss '0.15f*wirescale*cscale'
Cw_mid1 mid1 vss '0.15f*wirescale*cscale'
Cw_mid2 mid2 vss '0.15f*wirescale*cscale'
Cw_mid3 mid3 vss '0.15f*wirescale*cscale'
Cw_mid5 mid5 vss '0.15f*wirescale*cscale'
Cw_mid6 mid6 vss '0.15f*wirescale*cscale'
Cw_mid7 mid7 vss '0.15f*wirescale*cscale'
Cw_th1 th1 vss '0.15f*wirescale*cscale'
Cw_seg1b seg1b vss '0.15f*wirescale*cscale'
Cw_seg1 seg1 vss '0.15f*wirescale*cscale'
Cw_th2 th2 vss '0.15f*wirescale*cscale'
Cw_seg2b seg2b vss '0.15f*wirescale*cscale'
Cw_seg2 seg2 vss '0.15f*wirescale*cscale'
Cw_th3 th3 vss '0.15f*wirescale*cscale'
Cw_seg3b seg3b vss '0.15f*wirescale*cscale'
Cw_seg3 seg3 vss '0.15f*wirescale*cscale'
Cw_th4 th4 vss '0.15f*wirescale*cscale'
Cw_seg4b seg4b vss '0.15f*wirescale*cscale'
Cw_seg4 seg4 vss '0.15f*wirescale*cscale'
Cw_th5 th5 vss '0.15f*wirescale*cscale'
Cw_seg5b seg5b vss '0.15f*wirescale*cscale'
Cw_seg5 seg5 vss '0.15f*wirescale*cscale'
Cw_th6 th6 vss '0.15f*wirescale*cscale'
Cw_seg6b seg6b vss '0.15f*wirescale*cscale'
Cw_seg6 seg6 vss '0.15f*wirescale*cscale'
Cw_th7 th7 vss '0.15f*wirescale*cscale'
Cw_seg7b seg7b vss '0.15f*wirescale*cscale'
Cw_seg7 seg7 vss '0.15f*wirescale*cscale'
Cw_seg8b seg8b vss '0.15f*wirescale*cscale'
Cw_seg8 seg8 vss '0.15f*wirescale*cscale'
Cw_th9 th9 vss '0.15f*wirescale*cscale'
Cw_seg9b seg9b vss '0.15f*wirescale*cscale'
Cw_seg9 seg9 vss '0.15f*wirescale*cscale'
Cw_th10 th10 vss '0.15f*wirescale*cscale'
Cw_seg10b seg10b vss '0.15f*wirescale*cscale'
Cw_seg10 seg10 vss '0.15f*wirescale*cscale'
Cw_th11 th11 vss '0.15f*wirescale*cscale'
Cw_seg11b seg11b vss '0.15f*wirescale*cscale'
Cw_seg11 seg11 vss '0.15f*wirescale*cscale'
Cw_th12 th12 vss '0.15f*wirescale*cscale'
Cw_seg12b seg12b vss '0.15f*wirescale*cscale'
Cw_seg12 seg12 vss '0.15f*wirescale*cscale'
Cw_th13 th13 vss '0.15f*wirescale*cscale'
Cw_seg13b seg13b vss '0.15f*wirescale*cscale'
Cw_seg13 seg13 vss '0.15f*wirescale*cscale'
Cw_th14 th14 vss '0.15f*wirescale*cscale'
Cw_seg14b seg14b vss '0.15f*wirescale*cscale'
Cw_seg14 seg14 vss '0.15f*wirescale*cscale'
Cw_th15 th15 vss '0.15f*wirescale*cscale'
Cw_seg15b seg15b vss '0.15f*wirescale*cscale'
Cw_seg15 seg15 vss '0.15f*wirescale*cscale'
Cw_lsb0b lsb0b vss '0.15f*wirescale*cscale'
Cw_lsb0 lsb0 vss '0.15f*wirescale*cscale'
Cw_lsb1b lsb1b vss '0.15f*wirescale*cscale'
Cw_lsb1 lsb1 vss '0.15f*wirescale*cscale'
Cw_lsb2b lsb2b vss '0.15f*wirescale*cscale'
Cw_lsb2 lsb2 vss '0.15f*wirescale*cscale'
Cw_s0 s0 vss '0.15f*wirescale*cscale'
Cw_s1 s1 vss '0.15f*wirescale*cscale'
Cw_s2 s2 vss '0.15f*wirescale*cscale'
Cw_ld0ax ld0ax vss '0.15f*wirescale*cscale'
Cw_ld1ax ld1ax vss '0.15f*wirescale*cscale'
Cw_ld2ax ld2ax vss '0.15f*wirescale*cscale'
Cw_s3 s3 vss '0.15f*wirescale*cscale'
Cw_ld0bx ld0bx vss '0.15f*wirescale*cscale'
Cw_ld1bx ld1bx vss '0.15f*wirescale*cscale'
Cw_ld2bx ld2bx vss '0.15f*wirescale*cscale'
Cw_s4 s4 vss '0.15f*wirescale*cscale'
Cw_sg1ax sg1ax vss '0.15f*wirescale*cscale'
Cw_s5 s5 vss '0.15f*wirescale*cscale'
Cw_sg1bx sg1bx vss '0.15f*wirescale*cscale'
Cw_s6 s6 vss '0.15f*wirescale*cscale'
Cw_sg2ax sg2ax vss '0.15f*wirescale*cscale'
Cw_s7 s7 vss '0.15f*wirescale*cscale'
Cw_sg2bx sg2bx vss '0.15f*wirescale*cscale'
Cw_s8 s8 vss '0.15f*wirescale*cscale'
Cw_sg3ax sg3ax vss '0.15f*wirescale*cscale'
Cw_s9 s9 vss '0.15f*wirescale*cscale'
Cw_sg3bx sg3bx vss '0.15f*wirescale*cscale'
Cw_s10 s10 vss '0.15f*wirescale*cscale'
Cw_sg4ax sg4ax vss '0.15f*wirescale*cscale'
Cw_s11 s11 vss '0.15f*wirescale*cscale'
Cw_sg4bx sg4bx vss '0.15f*wirescale*cscale'
Cw_s12 s12 vss '0.15f*wirescale*cscale'
Cw_sg5ax sg5ax vss '0.15f*wirescale*cscale'
Cw_s13 s13 vss '0.15f*wirescale*cscale'
Cw_sg5bx sg5bx vss '0.15f*wirescale*cscale'
Cw_s14 s14 vss '0.15f*wirescale*cscale'
Cw_sg6ax sg6ax vss '0.15f*wirescale*cscale'
Cw_s15 s15 vss '0.15f*wirescale*cscale'
Cw_sg6bx sg6bx vss '0.15f*wirescale*cscale'
Cw_s16 s16 vss '0.15f*wirescale*cscale'
Cw_sg7ax sg7ax vss '0.15f*wirescale*cscale'
Cw_s17 s17 vss '0.15f*wirescale*cscale'
Cw_sg7bx sg7bx vss '0.15f*wirescale*cscale'
Cw_s18 s18 vss '0.15f*wirescale*cscale'
Cw_sg8ax sg8ax vss '0.15f*wirescale*cscale'
Cw_s19 s19 vss '0.15f*wirescale*cscale'
Cw_sg8bx sg8bx vss '0.15f*wirescale*cscale'
Cw_s20 s20 vss '0.15f*wirescale*cscale'
Cw_sg9ax sg9ax vss '0.15f*wirescale*cscale'
Cw_s21 s21 vss '0.15f*wirescale*cscale'
Cw_sg9bx sg9bx vss '0.15f*wirescale*cscale'
Cw_s22 s22 vss '0.15f*wirescale*cscale'
Cw_sg10ax sg10ax vss '0.15f*wirescale*cscale'
Cw_s23 s23 vss '0.15f*wirescale*cscale'
Cw_sg10bx sg10bx vss '0.15f*wirescale*cscale'
Cw_s24 s24 vss '0.15f*wirescale*cscale'
Cw_sg11ax sg11ax vss '0.15f*wirescale*cscale'
Cw_s25 s25 vss '0.15f*wirescale*cscale'
Cw_sg11bx sg11bx vss '0.15f*wirescale*cscale'
Cw_s26 s26 vss '0.15f*wirescale*cscale'
Cw_sg12ax sg12ax vss '0.15f*wirescale*cscale'
Cw_s27 s27 vss '0.15f*wirescale*cscale'
Cw_sg12bx sg12bx vss '0.15f*wirescale*cscale'
Cw_s28 s28 vss '0.15f*wirescale*cscale'
Cw_sg13ax sg13ax vss '0.15f*wirescale*cscale'
Cw_s29 s29 vss '0.15f*wirescale*cscale'
Cw_sg13bx sg13bx vss '0.15f*wirescale*cscale'
Cw_s30 s30 vss '0.15f*wirescale*cscale'
Cw_sg14ax sg14ax vss '0.15f*wirescale*cscale'
Cw_s31 s31 vss '0.15f*wirescale*cscale'
Cw_sg14bx sg14bx vss '0.15f*wirescale*cscale'
Cw_s32 s32 vss '0.15f*wirescale*cscale'
Cw_sg15ax sg15ax vss '0.15f*wirescale*cscale'
Cw_s33 s33 vss '0.15f*wirescale*cscale'
Cw_sg15bx sg15bx vss '0.15f*wirescale*cscale'
Cw_split split vss '0.15f*wirescale*cscale'
Cw_out out vss '0.15f*wirescale*cscale'
Cw_pass pass vss '0.15f*wirescale*cscale'
Cw_outb outb vss '0.15f*wirescale*cscale'
.ends delay_line
