* strobe distribution tree
.subckt dqs_tree in bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15 vdd vss

* root, beside dqs_rx between the DQS and DQSB sites
Nrootn trunk in vss vss nmos_slvt l=20n nfin=192 $ both trunk halves at ss with doubled wires; a larger root only slows dqs_rx
Nrootp trunk in vdd vdd pmos_slvt l=20n nfin=240 $ P to N of 1.25 balances the edges at tt, ss and ff

* trunk repeaters, 150 um out from the root
Ntrunkln span_l trunk_l vss vss nmos_slvt l=20n nfin=128 $ outer half of the trunk into a byte repeater
Ntrunklp span_l trunk_l vdd vdd pmos_slvt l=20n nfin=160 $ same ratio as the root
Ntrunkrn span_r trunk_r vss vss nmos_slvt l=20n nfin=128 $ mirror of the left
Ntrunkrp span_r trunk_r vdd vdd pmos_slvt l=20n nfin=160 $ mirror of the left

* byte repeaters, at the middle of each byte
Nbyteln byte_l span_l2 vss vss nmos_slvt l=20n nfin=160 $ two branches and two group repeaters, the largest load after the root
Nbytelp byte_l span_l2 vdd vdd pmos_slvt l=20n nfin=200 $ same ratio as the root
Nbytern byte_r span_r2 vss vss nmos_slvt l=20n nfin=160 $ mirror of the left
Nbyterp byte_r span_r2 vdd vdd pmos_slvt l=20n nfin=200 $ mirror of the left

* group repeaters, one for every four bits
Ngroup0n group_0 branch_0 vss vss nmos_slvt l=20n nfin=96 $ fishbone and four delay lines, 30 ps edges at ss with doubled wires
Ngroup0p group_0 branch_0 vdd vdd pmos_slvt l=20n nfin=120 $ same ratio as the root
Ngroup1n group_1 branch_1 vss vss nmos_slvt l=20n nfin=96 $ as group 0
Ngroup1p group_1 branch_1 vdd vdd pmos_slvt l=20n nfin=120 $ as group 0
Ngroup2n group_2 branch_2 vss vss nmos_slvt l=20n nfin=96 $ as group 0
Ngroup2p group_2 branch_2 vdd vdd pmos_slvt l=20n nfin=120 $ as group 0
Ngroup3n group_3 branch_3 vss vss nmos_slvt l=20n nfin=96 $ as group 0
Ngroup3p group_3 branch_3 vdd vdd pmos_slvt l=20n nfin=120 $ as group 0

* local wire of every driven net
Cw_trunk trunk vss '0.15f*wirescale*cscale'
Cw_span_l span_l vss '0.15f*wirescale*cscale'
Cw_span_r span_r vss '0.15f*wirescale*cscale'
Cw_byte_l byte_l vss '0.15f*wirescale*cscale'
Cw_byte_r byte_r vss '0.15f*wirescale*cscale'
Cw_group_0 group_0 vss '0.15f*wirescale*cscale'
Cw_group_1 group_1 vss '0.15f*wirescale*cscale'
Cw_group_2 group_2 vss '0.15f*wirescale*cscale'
Cw_group_3 group_3 vss '0.15f*wirescale*cscale'

* wire from a floorplan estimate
* The row holds 18 I/O sites at a 60 um pitch (DQ0 to DQ7, DQS, DQSB, DQ8 to DQ15), 1.08 mm in all.
* The tree runs on M6, which the kit's OpenROAD platform gives 11.9 ohm/um and 0.176 fF/um at its
* 32 nm minimum width (0.38 ohm a square). Wider wire adds an estimated 0.3 fF/um2 of plate
* capacitance to the half-filled layers above and below, because the kit gives no area term.
* The trunk is 0.5 um wide (0.76 ohm/um, 0.317 fF/um), the branches 0.25 um (1.52 ohm/um,
* 0.241 fF/um) and the fishbones 0.128 um (2.97 ohm/um, 0.205 fF/um). Every bit is 300 um of
* trunk, 120 um of branch and 30 or 90 um of fishbone from the root, in sections of 75, 60 and 30 um.

* trunk, left half, two spans of 150 um
Rw_trunk_l1 trunk trunk_l1 '56.9*rscale'
Cw_trunk_l1 trunk_l1 vss '23.7f*wirescale*cscale'
Rw_trunk_l trunk_l1 trunk_l '56.9*rscale'
Cw_trunk_l trunk_l vss '23.7f*wirescale*cscale'
Rw_span_l1 span_l span_l1 '56.9*rscale'
Cw_span_l1 span_l1 vss '23.7f*wirescale*cscale'
Rw_span_l2 span_l1 span_l2 '56.9*rscale'
Cw_span_l2 span_l2 vss '23.7f*wirescale*cscale'

* trunk, right half, two spans of 150 um
Rw_trunk_r1 trunk trunk_r1 '56.9*rscale'
Cw_trunk_r1 trunk_r1 vss '23.7f*wirescale*cscale'
Rw_trunk_r trunk_r1 trunk_r '56.9*rscale'
Cw_trunk_r trunk_r vss '23.7f*wirescale*cscale'
Rw_span_r1 span_r span_r1 '56.9*rscale'
Cw_span_r1 span_r1 vss '23.7f*wirescale*cscale'
Rw_span_r2 span_r1 span_r2 '56.9*rscale'
Cw_span_r2 span_r2 vss '23.7f*wirescale*cscale'

* branch and fishbone of bits 0 to 3
Rw_branch_01 byte_l branch_01 '91.1*rscale'
Cw_branch_01 branch_01 vss '14.5f*wirescale*cscale'
Rw_branch_0 branch_01 branch_0 '91.1*rscale'
Cw_branch_0 branch_0 vss '14.5f*wirescale*cscale'
Rw_bit1 group_0 bit1 '89.0*rscale'
Cw_bit1 bit1 vss '6.15f*wirescale*cscale'
Rw_fish_0 bit1 fish_0 '89.0*rscale'
Cw_fish_0 fish_0 vss '6.15f*wirescale*cscale'
Rw_bit0 fish_0 bit0 '89.0*rscale'
Cw_bit0 bit0 vss '6.15f*wirescale*cscale'
Rw_bit2 group_0 bit2 '89.0*rscale'
Cw_bit2 bit2 vss '6.15f*wirescale*cscale'
Rw_fish_3 bit2 fish_3 '89.0*rscale'
Cw_fish_3 fish_3 vss '6.15f*wirescale*cscale'
Rw_bit3 fish_3 bit3 '89.0*rscale'
Cw_bit3 bit3 vss '6.15f*wirescale*cscale'

* branch and fishbone of bits 4 to 7
Rw_branch_11 byte_l branch_11 '91.1*rscale'
Cw_branch_11 branch_11 vss '14.5f*wirescale*cscale'
Rw_branch_1 branch_11 branch_1 '91.1*rscale'
Cw_branch_1 branch_1 vss '14.5f*wirescale*cscale'
Rw_bit5 group_1 bit5 '89.0*rscale'
Cw_bit5 bit5 vss '6.15f*wirescale*cscale'
Rw_fish_4 bit5 fish_4 '89.0*rscale'
Cw_fish_4 fish_4 vss '6.15f*wirescale*cscale'
Rw_bit4 fish_4 bit4 '89.0*rscale'
Cw_bit4 bit4 vss '6.15f*wirescale*cscale'
Rw_bit6 group_1 bit6 '89.0*rscale'
Cw_bit6 bit6 vss '6.15f*wirescale*cscale'
Rw_fish_7 bit6 fish_7 '89.0*rscale'
Cw_fish_7 fish_7 vss '6.15f*wirescale*cscale'
Rw_bit7 fish_7 bit7 '89.0*rscale'
Cw_bit7 bit7 vss '6.15f*wirescale*cscale'

* branch and fishbone of bits 8 to 11
Rw_branch_21 byte_r branch_21 '91.1*rscale'
Cw_branch_21 branch_21 vss '14.5f*wirescale*cscale'
Rw_branch_2 branch_21 branch_2 '91.1*rscale'
Cw_branch_2 branch_2 vss '14.5f*wirescale*cscale'
Rw_bit9 group_2 bit9 '89.0*rscale'
Cw_bit9 bit9 vss '6.15f*wirescale*cscale'
Rw_fish_8 bit9 fish_8 '89.0*rscale'
Cw_fish_8 fish_8 vss '6.15f*wirescale*cscale'
Rw_bit8 fish_8 bit8 '89.0*rscale'
Cw_bit8 bit8 vss '6.15f*wirescale*cscale'
Rw_bit10 group_2 bit10 '89.0*rscale'
Cw_bit10 bit10 vss '6.15f*wirescale*cscale'
Rw_fish_11 bit10 fish_11 '89.0*rscale'
Cw_fish_11 fish_11 vss '6.15f*wirescale*cscale'
Rw_bit11 fish_11 bit11 '89.0*rscale'
Cw_bit11 bit11 vss '6.15f*wirescale*cscale'

* branch and fishbone of bits 12 to 15
Rw_branch_31 byte_r branch_31 '91.1*rscale'
Cw_branch_31 branch_31 vss '14.5f*wirescale*cscale'
Rw_branch_3 branch_31 branch_3 '91.1*rscale'
Cw_branch_3 branch_3 vss '14.5f*wirescale*cscale'
Rw_bit13 group_3 bit13 '89.0*rscale'
Cw_bit13 bit13 vss '6.15f*wirescale*cscale'
Rw_fish_12 bit13 fish_12 '89.0*rscale'
Cw_fish_12 fish_12 vss '6.15f*wirescale*cscale'
Rw_bit12 fish_12 bit12 '89.0*rscale'
Cw_bit12 bit12 vss '6.15f*wirescale*cscale'
Rw_bit14 group_3 bit14 '89.0*rscale'
Cw_bit14 bit14 vss '6.15f*wirescale*cscale'
Rw_fish_15 bit14 fish_15 '89.0*rscale'
Cw_fish_15 fish_15 vss '6.15f*wirescale*cscale'
Rw_bit15 fish_15 bit15 '89.0*rscale'
Cw_bit15 bit15 vss '6.15f*wirescale*cscale'
.ends dqs_tree
