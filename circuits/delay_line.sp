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

* thermometer of code6 to code3, and the complement of each segment
Nseg1an seg1 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1ap seg1 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1bn seg1 code6b mid1 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1bp seg1 code6 mid1 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2an seg2 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2ap seg2 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2bn seg2 code6b mid2 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2bp seg2 code6 mid2 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3an seg3 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3ap seg3 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3bn seg3 code6b mid3 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3bp seg3 code6 mid3 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4an seg4 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4ap seg4 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4bn seg4 code6b code5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4bp seg4 code6 code5 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5an seg5 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5ap seg5 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5bn seg5 code6b mid5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5bp seg5 code6 mid5 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6an seg6 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6ap seg6 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6bn seg6 code6b mid6 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6bp seg6 code6 mid6 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7an seg7 code6 vdd vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7ap seg7 code6b vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7bn seg7 code6b mid7 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7bp seg7 code6 mid7 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9an seg9 code6 mid1 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9ap seg9 code6b mid1 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9bn seg9 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9bp seg9 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10an seg10 code6 mid2 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10ap seg10 code6b mid2 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10bn seg10 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10bp seg10 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11an seg11 code6 mid3 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11ap seg11 code6b mid3 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11bn seg11 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11bp seg11 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12an seg12 code6 code5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12ap seg12 code6b code5 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12bn seg12 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12bp seg12 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13an seg13 code6 mid5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13ap seg13 code6b mid5 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13bn seg13 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13bp seg13 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14an seg14 code6 mid6 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14ap seg14 code6b mid6 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14bn seg14 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14bp seg14 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15an seg15 code6 mid7 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15ap seg15 code6b mid7 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15bn seg15 code6b vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15bp seg15 code6 vss vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1in seg1b seg1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg1ip seg1b seg1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2in seg2b seg2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg2ip seg2b seg2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3in seg3b seg3 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg3ip seg3b seg3 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4in seg4b seg4 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg4ip seg4b seg4 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5in seg5b seg5 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg5ip seg5b seg5 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6in seg6b seg6 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg6ip seg6b seg6 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7in seg7b seg7 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg7ip seg7b seg7 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9in seg9b seg9 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg9ip seg9b seg9 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10in seg10b seg10 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg10ip seg10b seg10 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11in seg11b seg11 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg11ip seg11b seg11 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12in seg12b seg12 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg12ip seg12b seg12 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13in seg13b seg13 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg13ip seg13b seg13 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14in seg14b seg14 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg14ip seg14b seg14 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15in seg15b seg15 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nseg15ip seg15b seg15 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* complements of the binary LSBs
Nlsb0in code0b code0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb0ip code0b code0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb1in code1b code1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb1ip code1b code1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb2in code2b code2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nlsb2ip code2b code2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* input taper
Nst0n s0 in vss vss nmos_rvt l=20n nfin=1 $ one fin keeps the strobe wire load small
Nst0p s0 in vdd vdd pmos_rvt l=20n nfin=1 $ one fin keeps the strobe wire load small
Nst1n s1 s0 vss vss nmos_rvt l=20n nfin=2 $ taper
Nst1p s1 s0 vdd vdd pmos_rvt l=20n nfin=2 $ taper
Nst2n s2 s1 vss vss nmos_rvt l=20n nfin=6 $ drives the first loaded stage, PMOS sized for equal slews
Nst2p s2 s1 vdd vdd pmos_rvt l=20n nfin=8 $ drives the first loaded stage, PMOS sized for equal slews

* LSB pair
Nst3n s3 s2 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst3p s3 s2 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nld0an s3 code0 ld0ax vss nmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nld0ap s3 code0b ld0ax vdd pmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nld0ag ld0ax code0b vss vss nmos_rvt l=20n nfin=1 $ grounds an idle load, matched to the switch
Nld0acn vss ld0ax vss vss nmos_rvt l=20n nfin=2 $ gate load, trimmed for the wire of its own load node
Nld0acp vdd ld0ax vdd vdd pmos_rvt l=20n nfin=2 $ gate load, trimmed for the wire of its own load node
Nld1an s3 code1 ld1ax vss nmos_slvt l=20n nfin=2 $ low threshold, conducts at mid-swing at 0.665 V
Nld1ap s3 code1b ld1ax vdd pmos_slvt l=20n nfin=2 $ low threshold, conducts at mid-swing at 0.665 V
Nld1ag ld1ax code1b vss vss nmos_rvt l=20n nfin=2 $ grounds an idle load, matched to the switch
Nld1acn vss ld1ax vss vss nmos_rvt l=20n nfin=5 $ gate load, trimmed for the wire of its own load node
Nld1acp vdd ld1ax vdd vdd pmos_rvt l=20n nfin=5 $ gate load, trimmed for the wire of its own load node
Nld2an s3 code2 ld2ax vss nmos_slvt l=20n nfin=4 $ low threshold, conducts at mid-swing at 0.665 V
Nld2ap s3 code2b ld2ax vdd pmos_slvt l=20n nfin=4 $ low threshold, conducts at mid-swing at 0.665 V
Nld2ag ld2ax code2b vss vss nmos_rvt l=20n nfin=4 $ grounds an idle load, matched to the switch
Nld2acn vss ld2ax vss vss nmos_rvt l=20n nfin=13 $ gate load, trimmed for the wire of its own load node
Nld2acp vdd ld2ax vdd vdd pmos_rvt l=20n nfin=13 $ gate load, trimmed for the wire of its own load node
Nst4n s4 s3 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst4p s4 s3 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nld0bn s4 code0 ld0bx vss nmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nld0bp s4 code0b ld0bx vdd pmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nld0bg ld0bx code0b vss vss nmos_rvt l=20n nfin=1 $ grounds an idle load, matched to the switch
Nld0bcn vss ld0bx vss vss nmos_rvt l=20n nfin=2 $ gate load, trimmed for the wire of its own load node
Nld0bcp vdd ld0bx vdd vdd pmos_rvt l=20n nfin=2 $ gate load, trimmed for the wire of its own load node
Nld1bn s4 code1 ld1bx vss nmos_slvt l=20n nfin=2 $ low threshold, conducts at mid-swing at 0.665 V
Nld1bp s4 code1b ld1bx vdd pmos_slvt l=20n nfin=2 $ low threshold, conducts at mid-swing at 0.665 V
Nld1bg ld1bx code1b vss vss nmos_rvt l=20n nfin=2 $ grounds an idle load, matched to the switch
Nld1bcn vss ld1bx vss vss nmos_rvt l=20n nfin=5 $ gate load, trimmed for the wire of its own load node
Nld1bcp vdd ld1bx vdd vdd pmos_rvt l=20n nfin=5 $ gate load, trimmed for the wire of its own load node
Nld2bn s4 code2 ld2bx vss nmos_slvt l=20n nfin=4 $ low threshold, conducts at mid-swing at 0.665 V
Nld2bp s4 code2b ld2bx vdd pmos_slvt l=20n nfin=4 $ low threshold, conducts at mid-swing at 0.665 V
Nld2bg ld2bx code2b vss vss nmos_rvt l=20n nfin=4 $ grounds an idle load, matched to the switch
Nld2bcn vss ld2bx vss vss nmos_rvt l=20n nfin=13 $ gate load, trimmed for the wire of its own load node
Nld2bcp vdd ld2bx vdd vdd pmos_rvt l=20n nfin=13 $ gate load, trimmed for the wire of its own load node

* segment 1
Nst5n s5 s4 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst5p s5 s4 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst6n s6 s5 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst6p s6 s5 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds1an s6 seg1 lds1ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds1ap s6 seg1b lds1ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds1ag lds1ax seg1b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds1acn vss lds1ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds1acp vdd lds1ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst7n s7 s6 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst7p s7 s6 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds1bn s7 seg1 lds1bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds1bp s7 seg1b lds1bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds1bg lds1bx seg1b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds1bcn vss lds1bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds1bcp vdd lds1bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 2
Nst8n s8 s7 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst8p s8 s7 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst9n s9 s8 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst9p s9 s8 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds2an s9 seg2 lds2ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds2ap s9 seg2b lds2ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds2ag lds2ax seg2b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds2acn vss lds2ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds2acp vdd lds2ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst10n s10 s9 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst10p s10 s9 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds2bn s10 seg2 lds2bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds2bp s10 seg2b lds2bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds2bg lds2bx seg2b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds2bcn vss lds2bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds2bcp vdd lds2bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 3
Nst11n s11 s10 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst11p s11 s10 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst12n s12 s11 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst12p s12 s11 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds3an s12 seg3 lds3ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds3ap s12 seg3b lds3ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds3ag lds3ax seg3b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds3acn vss lds3ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds3acp vdd lds3ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst13n s13 s12 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst13p s13 s12 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds3bn s13 seg3 lds3bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds3bp s13 seg3b lds3bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds3bg lds3bx seg3b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds3bcn vss lds3bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds3bcp vdd lds3bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 4
Nst14n s14 s13 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst14p s14 s13 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst15n s15 s14 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst15p s15 s14 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds4an s15 seg4 lds4ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds4ap s15 seg4b lds4ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds4ag lds4ax seg4b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds4acn vss lds4ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds4acp vdd lds4ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst16n s16 s15 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst16p s16 s15 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds4bn s16 seg4 lds4bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds4bp s16 seg4b lds4bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds4bg lds4bx seg4b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds4bcn vss lds4bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds4bcp vdd lds4bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 5
Nst17n s17 s16 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst17p s17 s16 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst18n s18 s17 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst18p s18 s17 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds5an s18 seg5 lds5ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds5ap s18 seg5b lds5ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds5ag lds5ax seg5b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds5acn vss lds5ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds5acp vdd lds5ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst19n s19 s18 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst19p s19 s18 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds5bn s19 seg5 lds5bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds5bp s19 seg5b lds5bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds5bg lds5bx seg5b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds5bcn vss lds5bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds5bcp vdd lds5bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 6
Nst20n s20 s19 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst20p s20 s19 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst21n s21 s20 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst21p s21 s20 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds6an s21 seg6 lds6ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds6ap s21 seg6b lds6ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds6ag lds6ax seg6b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds6acn vss lds6ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds6acp vdd lds6ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst22n s22 s21 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst22p s22 s21 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds6bn s22 seg6 lds6bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds6bp s22 seg6b lds6bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds6bg lds6bx seg6b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds6bcn vss lds6bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds6bcp vdd lds6bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 7
Nst23n s23 s22 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst23p s23 s22 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst24n s24 s23 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst24p s24 s23 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds7an s24 seg7 lds7ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds7ap s24 seg7b lds7ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds7ag lds7ax seg7b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds7acn vss lds7ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds7acp vdd lds7ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst25n s25 s24 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst25p s25 s24 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds7bn s25 seg7 lds7bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds7bp s25 seg7b lds7bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds7bg lds7bx seg7b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds7bcn vss lds7bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds7bcp vdd lds7bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 8
Nst26n s26 s25 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst26p s26 s25 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst27n s27 s26 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst27p s27 s26 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds8an s27 code6 lds8ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds8ap s27 code6b lds8ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds8ag lds8ax code6b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds8acn vss lds8ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds8acp vdd lds8ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst28n s28 s27 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst28p s28 s27 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds8bn s28 code6 lds8bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds8bp s28 code6b lds8bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds8bg lds8bx code6b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds8bcn vss lds8bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds8bcp vdd lds8bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 9
Nst29n s29 s28 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst29p s29 s28 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst30n s30 s29 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst30p s30 s29 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds9an s30 seg9 lds9ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds9ap s30 seg9b lds9ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds9ag lds9ax seg9b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds9acn vss lds9ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds9acp vdd lds9ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst31n s31 s30 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst31p s31 s30 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds9bn s31 seg9 lds9bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds9bp s31 seg9b lds9bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds9bg lds9bx seg9b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds9bcn vss lds9bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds9bcp vdd lds9bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 10
Nst32n s32 s31 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst32p s32 s31 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst33n s33 s32 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst33p s33 s32 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds10an s33 seg10 lds10ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds10ap s33 seg10b lds10ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds10ag lds10ax seg10b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds10acn vss lds10ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds10acp vdd lds10ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst34n s34 s33 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst34p s34 s33 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds10bn s34 seg10 lds10bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds10bp s34 seg10b lds10bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds10bg lds10bx seg10b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds10bcn vss lds10bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds10bcp vdd lds10bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 11
Nst35n s35 s34 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst35p s35 s34 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst36n s36 s35 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst36p s36 s35 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds11an s36 seg11 lds11ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds11ap s36 seg11b lds11ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds11ag lds11ax seg11b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds11acn vss lds11ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds11acp vdd lds11ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst37n s37 s36 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst37p s37 s36 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds11bn s37 seg11 lds11bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds11bp s37 seg11b lds11bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds11bg lds11bx seg11b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds11bcn vss lds11bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds11bcp vdd lds11bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 12
Nst38n s38 s37 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst38p s38 s37 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst39n s39 s38 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst39p s39 s38 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds12an s39 seg12 lds12ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds12ap s39 seg12b lds12ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds12ag lds12ax seg12b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds12acn vss lds12ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds12acp vdd lds12ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst40n s40 s39 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst40p s40 s39 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds12bn s40 seg12 lds12bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds12bp s40 seg12b lds12bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds12bg lds12bx seg12b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds12bcn vss lds12bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds12bcp vdd lds12bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 13
Nst41n s41 s40 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst41p s41 s40 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst42n s42 s41 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst42p s42 s41 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds13an s42 seg13 lds13ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds13ap s42 seg13b lds13ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds13ag lds13ax seg13b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds13acn vss lds13ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds13acp vdd lds13ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst43n s43 s42 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst43p s43 s42 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds13bn s43 seg13 lds13bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds13bp s43 seg13b lds13bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds13bg lds13bx seg13b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds13bcn vss lds13bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds13bcp vdd lds13bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 14
Nst44n s44 s43 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst44p s44 s43 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst45n s45 s44 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst45p s45 s44 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds14an s45 seg14 lds14ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds14ap s45 seg14b lds14ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds14ag lds14ax seg14b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds14acn vss lds14ax vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds14acp vdd lds14ax vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one
Nst46n s46 s45 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst46p s46 s45 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds14bn s46 seg14 lds14bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds14bp s46 seg14b lds14bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds14bg lds14bx seg14b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds14bcn vss lds14bx vss vss nmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, free of cscale and wirescale
Nlds14bcp vdd lds14bx vdd vdd pmos_rvt l=20n nfin=32 $ gate load, 4 fins a unit, symmetric with the NMOS one

* segment 15
Nst47n s47 s46 vss vss nmos_rvt l=20n nfin=6 $ unloaded, inverts the edge that enters the next pair
Nst47p s47 s46 vdd vdd pmos_rvt l=20n nfin=10 $ unloaded, inverts the edge that enters the next pair
Nst48n s48 s47 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst48p s48 s47 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds15an s48 seg15 lds15ax vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds15ap s48 seg15b lds15ax vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds15ag lds15ax seg15b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds15acn vss lds15ax vss vss nmos_rvt l=20n nfin=28 $ gate load, 3.5 fins a unit: the last segment weighs more than the others
Nlds15acp vdd lds15ax vdd vdd pmos_rvt l=20n nfin=28 $ gate load, 3.5 fins a unit: the last segment weighs more than the others
Nst49n s49 s48 vss vss nmos_rvt l=20n nfin=6 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nst49p s49 s48 vdd vdd pmos_rvt l=20n nfin=10 $ sets the unit delay; wide PMOS matches the rising slew to the falling one
Nlds15bn s49 seg15 lds15bx vss nmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds15bp s49 seg15b lds15bx vdd pmos_slvt l=20n nfin=8 $ low threshold, conducts at mid-swing at 0.665 V
Nlds15bg lds15bx seg15b vss vss nmos_rvt l=20n nfin=8 $ grounds an idle load, matched to the switch
Nlds15bcn vss lds15bx vss vss nmos_rvt l=20n nfin=28 $ gate load, 3.5 fins a unit: the last segment weighs more than the others
Nlds15bcp vdd lds15bx vdd vdd pmos_rvt l=20n nfin=28 $ gate load, 3.5 fins a unit: the last segment weighs more than the others

* phase splitter
Nspln split s49 vss vss nmos_rvt l=20n nfin=3 $ splitter, PMOS sized for equal slews
Nsplp split s49 vdd vdd pmos_rvt l=20n nfin=5 $ splitter, PMOS sized for equal slews
Noutn out split vss vss nmos_rvt l=20n nfin=8 $ even slicer, div8 and demux8 clocks
Noutp out split vdd vdd pmos_rvt l=20n nfin=13 $ even slicer, div8 and demux8 clocks
Npassn s49 vdd pass vss nmos_rvt l=20n nfin=2 $ stands in for the splitter delay
Npassp s49 vss pass vdd pmos_rvt l=20n nfin=2 $ stands in for the splitter delay
Noutbn outb pass vss vss nmos_rvt l=20n nfin=8 $ odd slicer and demux8 clocks, same as out
Noutbp outb pass vdd vdd pmos_rvt l=20n nfin=13 $ odd slicer and demux8 clocks, same as out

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
Cw_seg1 seg1 vss '0.15f*wirescale*cscale'
Cw_seg2 seg2 vss '0.15f*wirescale*cscale'
Cw_seg3 seg3 vss '0.15f*wirescale*cscale'
Cw_seg4 seg4 vss '0.15f*wirescale*cscale'
Cw_seg5 seg5 vss '0.15f*wirescale*cscale'
Cw_seg6 seg6 vss '0.15f*wirescale*cscale'
Cw_seg7 seg7 vss '0.15f*wirescale*cscale'
Cw_seg9 seg9 vss '0.15f*wirescale*cscale'
Cw_seg10 seg10 vss '0.15f*wirescale*cscale'
Cw_seg11 seg11 vss '0.15f*wirescale*cscale'
Cw_seg12 seg12 vss '0.15f*wirescale*cscale'
Cw_seg13 seg13 vss '0.15f*wirescale*cscale'
Cw_seg14 seg14 vss '0.15f*wirescale*cscale'
Cw_seg15 seg15 vss '0.15f*wirescale*cscale'
Cw_seg1b seg1b vss '0.15f*wirescale*cscale'
Cw_seg2b seg2b vss '0.15f*wirescale*cscale'
Cw_seg3b seg3b vss '0.15f*wirescale*cscale'
Cw_seg4b seg4b vss '0.15f*wirescale*cscale'
Cw_seg5b seg5b vss '0.15f*wirescale*cscale'
Cw_seg6b seg6b vss '0.15f*wirescale*cscale'
Cw_seg7b seg7b vss '0.15f*wirescale*cscale'
Cw_seg9b seg9b vss '0.15f*wirescale*cscale'
Cw_seg10b seg10b vss '0.15f*wirescale*cscale'
Cw_seg11b seg11b vss '0.15f*wirescale*cscale'
Cw_seg12b seg12b vss '0.15f*wirescale*cscale'
Cw_seg13b seg13b vss '0.15f*wirescale*cscale'
Cw_seg14b seg14b vss '0.15f*wirescale*cscale'
Cw_seg15b seg15b vss '0.15f*wirescale*cscale'
Cw_code0b code0b vss '0.15f*wirescale*cscale'
Cw_code1b code1b vss '0.15f*wirescale*cscale'
Cw_code2b code2b vss '0.15f*wirescale*cscale'
Cw_s0 s0 vss '0.15f*wirescale*cscale'
Cw_s1 s1 vss '0.15f*wirescale*cscale'
Cw_s2 s2 vss '0.15f*wirescale*cscale'
Cw_s3 s3 vss '0.15f*wirescale*cscale'
Cw_ld0ax ld0ax vss '0.15f*wirescale*cscale'
Cw_ld1ax ld1ax vss '0.15f*wirescale*cscale'
Cw_ld2ax ld2ax vss '0.15f*wirescale*cscale'
Cw_s4 s4 vss '0.15f*wirescale*cscale'
Cw_ld0bx ld0bx vss '0.15f*wirescale*cscale'
Cw_ld1bx ld1bx vss '0.15f*wirescale*cscale'
Cw_ld2bx ld2bx vss '0.15f*wirescale*cscale'
Cw_s5 s5 vss '0.15f*wirescale*cscale'
Cw_s6 s6 vss '0.15f*wirescale*cscale'
Cw_lds1ax lds1ax vss '0.15f*wirescale*cscale'
Cw_s7 s7 vss '0.15f*wirescale*cscale'
Cw_lds1bx lds1bx vss '0.15f*wirescale*cscale'
Cw_s8 s8 vss '0.15f*wirescale*cscale'
Cw_s9 s9 vss '0.15f*wirescale*cscale'
Cw_lds2ax lds2ax vss '0.15f*wirescale*cscale'
Cw_s10 s10 vss '0.15f*wirescale*cscale'
Cw_lds2bx lds2bx vss '0.15f*wirescale*cscale'
Cw_s11 s11 vss '0.15f*wirescale*cscale'
Cw_s12 s12 vss '0.15f*wirescale*cscale'
Cw_lds3ax lds3ax vss '0.15f*wirescale*cscale'
Cw_s13 s13 vss '0.15f*wirescale*cscale'
Cw_lds3bx lds3bx vss '0.15f*wirescale*cscale'
Cw_s14 s14 vss '0.15f*wirescale*cscale'
Cw_s15 s15 vss '0.15f*wirescale*cscale'
Cw_lds4ax lds4ax vss '0.15f*wirescale*cscale'
Cw_s16 s16 vss '0.15f*wirescale*cscale'
Cw_lds4bx lds4bx vss '0.15f*wirescale*cscale'
Cw_s17 s17 vss '0.15f*wirescale*cscale'
Cw_s18 s18 vss '0.15f*wirescale*cscale'
Cw_lds5ax lds5ax vss '0.15f*wirescale*cscale'
Cw_s19 s19 vss '0.15f*wirescale*cscale'
Cw_lds5bx lds5bx vss '0.15f*wirescale*cscale'
Cw_s20 s20 vss '0.15f*wirescale*cscale'
Cw_s21 s21 vss '0.15f*wirescale*cscale'
Cw_lds6ax lds6ax vss '0.15f*wirescale*cscale'
Cw_s22 s22 vss '0.15f*wirescale*cscale'
Cw_lds6bx lds6bx vss '0.15f*wirescale*cscale'
Cw_s23 s23 vss '0.15f*wirescale*cscale'
Cw_s24 s24 vss '0.15f*wirescale*cscale'
Cw_lds7ax lds7ax vss '0.15f*wirescale*cscale'
Cw_s25 s25 vss '0.15f*wirescale*cscale'
Cw_lds7bx lds7bx vss '0.15f*wirescale*cscale'
Cw_s26 s26 vss '0.15f*wirescale*cscale'
Cw_s27 s27 vss '0.15f*wirescale*cscale'
Cw_lds8ax lds8ax vss '0.15f*wirescale*cscale'
Cw_s28 s28 vss '0.15f*wirescale*cscale'
Cw_lds8bx lds8bx vss '0.15f*wirescale*cscale'
Cw_s29 s29 vss '0.15f*wirescale*cscale'
Cw_s30 s30 vss '0.15f*wirescale*cscale'
Cw_lds9ax lds9ax vss '0.15f*wirescale*cscale'
Cw_s31 s31 vss '0.15f*wirescale*cscale'
Cw_lds9bx lds9bx vss '0.15f*wirescale*cscale'
Cw_s32 s32 vss '0.15f*wirescale*cscale'
Cw_s33 s33 vss '0.15f*wirescale*cscale'
Cw_lds10ax lds10ax vss '0.15f*wirescale*cscale'
Cw_s34 s34 vss '0.15f*wirescale*cscale'
Cw_lds10bx lds10bx vss '0.15f*wirescale*cscale'
Cw_s35 s35 vss '0.15f*wirescale*cscale'
Cw_s36 s36 vss '0.15f*wirescale*cscale'
Cw_lds11ax lds11ax vss '0.15f*wirescale*cscale'
Cw_s37 s37 vss '0.15f*wirescale*cscale'
Cw_lds11bx lds11bx vss '0.15f*wirescale*cscale'
Cw_s38 s38 vss '0.15f*wirescale*cscale'
Cw_s39 s39 vss '0.15f*wirescale*cscale'
Cw_lds12ax lds12ax vss '0.15f*wirescale*cscale'
Cw_s40 s40 vss '0.15f*wirescale*cscale'
Cw_lds12bx lds12bx vss '0.15f*wirescale*cscale'
Cw_s41 s41 vss '0.15f*wirescale*cscale'
Cw_s42 s42 vss '0.15f*wirescale*cscale'
Cw_lds13ax lds13ax vss '0.15f*wirescale*cscale'
Cw_s43 s43 vss '0.15f*wirescale*cscale'
Cw_lds13bx lds13bx vss '0.15f*wirescale*cscale'
Cw_s44 s44 vss '0.15f*wirescale*cscale'
Cw_s45 s45 vss '0.15f*wirescale*cscale'
Cw_lds14ax lds14ax vss '0.15f*wirescale*cscale'
Cw_s46 s46 vss '0.15f*wirescale*cscale'
Cw_lds14bx lds14bx vss '0.15f*wirescale*cscale'
Cw_s47 s47 vss '0.15f*wirescale*cscale'
Cw_s48 s48 vss '0.15f*wirescale*cscale'
Cw_lds15ax lds15ax vss '0.15f*wirescale*cscale'
Cw_s49 s49 vss '0.15f*wirescale*cscale'
Cw_lds15bx lds15bx vss '0.15f*wirescale*cscale'
Cw_split split vss '0.15f*wirescale*cscale'
Cw_out out vss '0.15f*wirescale*cscale'
Cw_pass pass vss '0.15f*wirescale*cscale'
Cw_outb outb vss '0.15f*wirescale*cscale'
.ends delay_line
