* strobe duty-cycle adjuster, odd edge against even
.subckt dca ine ino code0 code1 code2 code3 oute outo vdd vss

* complements of the code
Ncode0in code0b code0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ncode0ip code0b code0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ncode1in code1b code1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ncode1ip code1b code1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ncode2in code2b code2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ncode2ip code2b code2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ncode3in code3b code3 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ncode3ip code3b code3 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* odd side: first loaded stage
Nod1n oda ino vss vss nmos_rvt l=20n nfin=6 $ input about the gate load that the line's tables were measured with
Nod1p oda ino vdd vdd pmos_rvt l=20n nfin=10 $ wide PMOS matches the rising slew to the falling one
Nodld0an oda code0 odld0ax vss nmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nodld0ap oda code0b odld0ax vdd pmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nodld0ag odld0ax code0b vss vss nmos_rvt l=20n nfin=1 $ grounds an idle load, matched to the switch
Nodld0acn vss odld0ax vss vss nmos_rvt l=20n nfin=1 $ gate load; the wire of its node makes up the rest of the LSB
Nodld0acp vdd odld0ax vdd vdd pmos_rvt l=20n nfin=1 $ gate load, symmetric with the NMOS one
Nodld1an oda code1 odld1ax vss nmos_slvt l=20n nfin=2 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld1ap oda code1b odld1ax vdd pmos_slvt l=20n nfin=2 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld1ag odld1ax code1b vss vss nmos_rvt l=20n nfin=2 $ grounds an idle load, matched to the switch
Nodld1acn vss odld1ax vss vss nmos_rvt l=20n nfin=5 $ gate load, trimmed at ss for twice the weight of the bit below
Nodld1acp vdd odld1ax vdd vdd pmos_rvt l=20n nfin=5 $ gate load, symmetric with the NMOS one
Nodld2an oda code2 odld2ax vss nmos_slvt l=20n nfin=3 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld2ap oda code2b odld2ax vdd pmos_slvt l=20n nfin=3 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld2ag odld2ax code2b vss vss nmos_rvt l=20n nfin=3 $ grounds an idle load, matched to the switch
Nodld2acn vss odld2ax vss vss nmos_rvt l=20n nfin=12 $ gate load, trimmed at ss for twice the weight of the bit below
Nodld2acp vdd odld2ax vdd vdd pmos_rvt l=20n nfin=12 $ gate load, symmetric with the NMOS one
Nodld3an oda code3 odld3ax vss nmos_slvt l=20n nfin=6 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld3ap oda code3b odld3ax vdd pmos_slvt l=20n nfin=6 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld3ag odld3ax code3b vss vss nmos_rvt l=20n nfin=6 $ grounds an idle load, matched to the switch
Nodld3acn vss odld3ax vss vss nmos_rvt l=20n nfin=29 $ gate load, trimmed at ss for twice the weight of the bit below
Nodld3acp vdd odld3ax vdd vdd pmos_rvt l=20n nfin=29 $ gate load, symmetric with the NMOS one

* odd side: second loaded stage
Nod2n odb oda vss vss nmos_rvt l=20n nfin=6 $ same as the first, so both edges move alike
Nod2p odb oda vdd vdd pmos_rvt l=20n nfin=10 $ same as the first, so both edges move alike
Nodld0bn odb code0 odld0bx vss nmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nodld0bp odb code0b odld0bx vdd pmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nodld0bg odld0bx code0b vss vss nmos_rvt l=20n nfin=1 $ grounds an idle load, matched to the switch
Nodld0bcn vss odld0bx vss vss nmos_rvt l=20n nfin=1 $ gate load; the wire of its node makes up the rest of the LSB
Nodld0bcp vdd odld0bx vdd vdd pmos_rvt l=20n nfin=1 $ gate load, symmetric with the NMOS one
Nodld1bn odb code1 odld1bx vss nmos_slvt l=20n nfin=2 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld1bp odb code1b odld1bx vdd pmos_slvt l=20n nfin=2 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld1bg odld1bx code1b vss vss nmos_rvt l=20n nfin=2 $ grounds an idle load, matched to the switch
Nodld1bcn vss odld1bx vss vss nmos_rvt l=20n nfin=5 $ gate load, trimmed at ss for twice the weight of the bit below
Nodld1bcp vdd odld1bx vdd vdd pmos_rvt l=20n nfin=5 $ gate load, symmetric with the NMOS one
Nodld2bn odb code2 odld2bx vss nmos_slvt l=20n nfin=3 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld2bp odb code2b odld2bx vdd pmos_slvt l=20n nfin=3 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld2bg odld2bx code2b vss vss nmos_rvt l=20n nfin=3 $ grounds an idle load, matched to the switch
Nodld2bcn vss odld2bx vss vss nmos_rvt l=20n nfin=12 $ gate load, trimmed at ss for twice the weight of the bit below
Nodld2bcp vdd odld2bx vdd vdd pmos_rvt l=20n nfin=12 $ gate load, symmetric with the NMOS one
Nodld3bn odb code3 odld3bx vss nmos_slvt l=20n nfin=6 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld3bp odb code3b odld3bx vdd pmos_slvt l=20n nfin=6 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nodld3bg odld3bx code3b vss vss nmos_rvt l=20n nfin=6 $ grounds an idle load, matched to the switch
Nodld3bcn vss odld3bx vss vss nmos_rvt l=20n nfin=29 $ gate load, trimmed at ss for twice the weight of the bit below
Nodld3bcp vdd odld3bx vdd vdd pmos_rvt l=20n nfin=29 $ gate load, symmetric with the NMOS one

* odd side: output
Nod3n odc odb vss vss nmos_rvt l=20n nfin=4 $ buffers the loaded node from the clock load
Nod3p odc odb vdd vdd pmos_rvt l=20n nfin=6 $ buffers the loaded node from the clock load
Nod4n outo odc vss vss nmos_rvt l=20n nfin=8 $ slicer, div8 and demux8 clocks, as the line's output
Nod4p outo odc vdd vdd pmos_rvt l=20n nfin=13 $ slicer, div8 and demux8 clocks, as the line's output

* even side, its loads tied as at code 8: first loaded stage
Nev1n eva ine vss vss nmos_rvt l=20n nfin=6 $ input about the gate load that the line's tables were measured with
Nev1p eva ine vdd vdd pmos_rvt l=20n nfin=10 $ wide PMOS matches the rising slew to the falling one
Nevld0an eva vss evld0ax vss nmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nevld0ap eva vdd evld0ax vdd pmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nevld0ag evld0ax vdd vss vss nmos_rvt l=20n nfin=1 $ grounds an idle load, matched to the switch
Nevld0acn vss evld0ax vss vss nmos_rvt l=20n nfin=1 $ gate load; the wire of its node makes up the rest of the LSB
Nevld0acp vdd evld0ax vdd vdd pmos_rvt l=20n nfin=1 $ gate load, symmetric with the NMOS one
Nevld1an eva vss evld1ax vss nmos_slvt l=20n nfin=2 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld1ap eva vdd evld1ax vdd pmos_slvt l=20n nfin=2 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld1ag evld1ax vdd vss vss nmos_rvt l=20n nfin=2 $ grounds an idle load, matched to the switch
Nevld1acn vss evld1ax vss vss nmos_rvt l=20n nfin=5 $ gate load, trimmed at ss for twice the weight of the bit below
Nevld1acp vdd evld1ax vdd vdd pmos_rvt l=20n nfin=5 $ gate load, symmetric with the NMOS one
Nevld2an eva vss evld2ax vss nmos_slvt l=20n nfin=3 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld2ap eva vdd evld2ax vdd pmos_slvt l=20n nfin=3 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld2ag evld2ax vdd vss vss nmos_rvt l=20n nfin=3 $ grounds an idle load, matched to the switch
Nevld2acn vss evld2ax vss vss nmos_rvt l=20n nfin=12 $ gate load, trimmed at ss for twice the weight of the bit below
Nevld2acp vdd evld2ax vdd vdd pmos_rvt l=20n nfin=12 $ gate load, symmetric with the NMOS one
Nevld3an eva vdd evld3ax vss nmos_slvt l=20n nfin=6 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld3ap eva vss evld3ax vdd pmos_slvt l=20n nfin=6 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld3ag evld3ax vss vss vss nmos_rvt l=20n nfin=6 $ grounds an idle load, matched to the switch
Nevld3acn vss evld3ax vss vss nmos_rvt l=20n nfin=29 $ gate load, trimmed at ss for twice the weight of the bit below
Nevld3acp vdd evld3ax vdd vdd pmos_rvt l=20n nfin=29 $ gate load, symmetric with the NMOS one

* even side: second loaded stage
Nev2n evb eva vss vss nmos_rvt l=20n nfin=6 $ same as the first, so both edges move alike
Nev2p evb eva vdd vdd pmos_rvt l=20n nfin=10 $ same as the first, so both edges move alike
Nevld0bn evb vss evld0bx vss nmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nevld0bp evb vdd evld0bx vdd pmos_slvt l=20n nfin=1 $ low threshold, conducts at mid-swing at 0.665 V
Nevld0bg evld0bx vdd vss vss nmos_rvt l=20n nfin=1 $ grounds an idle load, matched to the switch
Nevld0bcn vss evld0bx vss vss nmos_rvt l=20n nfin=1 $ gate load; the wire of its node makes up the rest of the LSB
Nevld0bcp vdd evld0bx vdd vdd pmos_rvt l=20n nfin=1 $ gate load, symmetric with the NMOS one
Nevld1bn evb vss evld1bx vss nmos_slvt l=20n nfin=2 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld1bp evb vdd evld1bx vdd pmos_slvt l=20n nfin=2 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld1bg evld1bx vdd vss vss nmos_rvt l=20n nfin=2 $ grounds an idle load, matched to the switch
Nevld1bcn vss evld1bx vss vss nmos_rvt l=20n nfin=5 $ gate load, trimmed at ss for twice the weight of the bit below
Nevld1bcp vdd evld1bx vdd vdd pmos_rvt l=20n nfin=5 $ gate load, symmetric with the NMOS one
Nevld2bn evb vss evld2bx vss nmos_slvt l=20n nfin=3 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld2bp evb vdd evld2bx vdd pmos_slvt l=20n nfin=3 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld2bg evld2bx vdd vss vss nmos_rvt l=20n nfin=3 $ grounds an idle load, matched to the switch
Nevld2bcn vss evld2bx vss vss nmos_rvt l=20n nfin=12 $ gate load, trimmed at ss for twice the weight of the bit below
Nevld2bcp vdd evld2bx vdd vdd pmos_rvt l=20n nfin=12 $ gate load, symmetric with the NMOS one
Nevld3bn evb vdd evld3bx vss nmos_slvt l=20n nfin=6 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld3bp evb vss evld3bx vdd pmos_slvt l=20n nfin=6 $ low threshold; a fin for about five of load keeps the switch from hiding its load
Nevld3bg evld3bx vss vss vss nmos_rvt l=20n nfin=6 $ grounds an idle load, matched to the switch
Nevld3bcn vss evld3bx vss vss nmos_rvt l=20n nfin=29 $ gate load, trimmed at ss for twice the weight of the bit below
Nevld3bcp vdd evld3bx vdd vdd pmos_rvt l=20n nfin=29 $ gate load, symmetric with the NMOS one

* even side: output
Nev3n evc evb vss vss nmos_rvt l=20n nfin=4 $ buffers the loaded node from the clock load
Nev3p evc evb vdd vdd pmos_rvt l=20n nfin=6 $ buffers the loaded node from the clock load
Nev4n oute evc vss vss nmos_rvt l=20n nfin=8 $ slicer, div8 and demux8 clocks, as the line's output
Nev4p oute evc vdd vdd pmos_rvt l=20n nfin=13 $ slicer, div8 and demux8 clocks, as the line's output

* wire loads
Cw_code0b code0b vss '0.15f*wirescale*cscale'
Cw_code1b code1b vss '0.15f*wirescale*cscale'
Cw_code2b code2b vss '0.15f*wirescale*cscale'
Cw_code3b code3b vss '0.15f*wirescale*cscale'
Cw_oda oda vss '0.15f*wirescale*cscale'
Cw_odb odb vss '0.15f*wirescale*cscale'
Cw_odc odc vss '0.15f*wirescale*cscale'
Cw_odld0ax odld0ax vss '0.15f*wirescale*cscale'
Cw_odld1ax odld1ax vss '0.15f*wirescale*cscale'
Cw_odld2ax odld2ax vss '0.15f*wirescale*cscale'
Cw_odld3ax odld3ax vss '0.15f*wirescale*cscale'
Cw_odld0bx odld0bx vss '0.15f*wirescale*cscale'
Cw_odld1bx odld1bx vss '0.15f*wirescale*cscale'
Cw_odld2bx odld2bx vss '0.15f*wirescale*cscale'
Cw_odld3bx odld3bx vss '0.15f*wirescale*cscale'
Cw_eva eva vss '0.15f*wirescale*cscale'
Cw_evb evb vss '0.15f*wirescale*cscale'
Cw_evc evc vss '0.15f*wirescale*cscale'
Cw_evld0ax evld0ax vss '0.15f*wirescale*cscale'
Cw_evld1ax evld1ax vss '0.15f*wirescale*cscale'
Cw_evld2ax evld2ax vss '0.15f*wirescale*cscale'
Cw_evld3ax evld3ax vss '0.15f*wirescale*cscale'
Cw_evld0bx evld0bx vss '0.15f*wirescale*cscale'
Cw_evld1bx evld1bx vss '0.15f*wirescale*cscale'
Cw_evld2bx evld2bx vss '0.15f*wirescale*cscale'
Cw_evld3bx evld3bx vss '0.15f*wirescale*cscale'
Cw_oute oute vss '0.15f*wirescale*cscale'
Cw_outo outo vss '0.15f*wirescale*cscale'
.ends dca
