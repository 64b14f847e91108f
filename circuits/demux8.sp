* demux 1 to 8
.subckt demux8 d ck cks ck8 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* local clock
Nckin ckb ck vss vss nmos_rvt l=20n nfin=2 $ two fins, small load on the delay line
Nckip ckb ck vdd vdd pmos_rvt l=20n nfin=2 $ two fins, small load on the delay line
Nckcn ckc ckb vss vss nmos_rvt l=20n nfin=4 $ ten flops, at 4 fins so that their clock-to-output fits a short high phase
Nckcp ckc ckb vdd vdd pmos_rvt l=20n nfin=4 $ ten flops, at 4 fins so that their clock-to-output fits a short high phase
Ncksin cksb cks vss vss nmos_rvt l=20n nfin=2 $ two fins, small load on the delay line
Ncksip cksb cks vdd vdd pmos_rvt l=20n nfin=2 $ two fins, small load on the delay line
Nckscn cksc cksb vss vss nmos_rvt l=20n nfin=2 $ p0 alone, two fins for a sharp sampling edge
Nckscp cksc cksb vdd vdd pmos_rvt l=20n nfin=2 $ p0 alone, two fins for a sharp sampling edge

* shift on the falling edge, earliest bit towards r0
Nr7_t1n r7_m ckc d vss nmos_rvt l=20n nfin=1 $ minimum size
Nr7_t1p r7_m ckb d vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr7_i1n r7_mb r7_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nr7_i1p r7_mb r7_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr7_i2n r7_mf r7_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr7_i2p r7_mf r7_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr7_t2n r7_m ckb r7_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr7_t2p r7_m ckc r7_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr7_t3n r7_s ckb r7_mb vss nmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr7_t3p r7_s ckc r7_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr7_i3n r7 r7_s vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr7_i3p r7 r7_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr7_i4n r7_sf r7 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr7_i4p r7_sf r7 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr7_t4n r7_s ckc r7_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr7_t4p r7_s ckb r7_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr6_t1n r6_m ckc r7 vss nmos_rvt l=20n nfin=1 $ minimum size
Nr6_t1p r6_m ckb r7 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr6_i1n r6_mb r6_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nr6_i1p r6_mb r6_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr6_i2n r6_mf r6_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr6_i2p r6_mf r6_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr6_t2n r6_m ckb r6_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr6_t2p r6_m ckc r6_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr6_t3n r6_s ckb r6_mb vss nmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr6_t3p r6_s ckc r6_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr6_i3n r6 r6_s vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr6_i3p r6 r6_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr6_i4n r6_sf r6 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr6_i4p r6_sf r6 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr6_t4n r6_s ckc r6_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr6_t4p r6_s ckb r6_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr5_t1n r5_m ckc r6 vss nmos_rvt l=20n nfin=1 $ minimum size
Nr5_t1p r5_m ckb r6 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr5_i1n r5_mb r5_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nr5_i1p r5_mb r5_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr5_i2n r5_mf r5_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr5_i2p r5_mf r5_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr5_t2n r5_m ckb r5_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr5_t2p r5_m ckc r5_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr5_t3n r5_s ckb r5_mb vss nmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr5_t3p r5_s ckc r5_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr5_i3n r5 r5_s vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr5_i3p r5 r5_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr5_i4n r5_sf r5 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr5_i4p r5_sf r5 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr5_t4n r5_s ckc r5_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr5_t4p r5_s ckb r5_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr4_t1n r4_m ckc r5 vss nmos_rvt l=20n nfin=1 $ minimum size
Nr4_t1p r4_m ckb r5 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr4_i1n r4_mb r4_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nr4_i1p r4_mb r4_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr4_i2n r4_mf r4_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr4_i2p r4_mf r4_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr4_t2n r4_m ckb r4_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr4_t2p r4_m ckc r4_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr4_t3n r4_s ckb r4_mb vss nmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr4_t3p r4_s ckc r4_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr4_i3n r4 r4_s vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr4_i3p r4 r4_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr4_i4n r4_sf r4 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr4_i4p r4_sf r4 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr4_t4n r4_s ckc r4_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr4_t4p r4_s ckb r4_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr3_t1n r3_m ckc r4 vss nmos_rvt l=20n nfin=1 $ minimum size
Nr3_t1p r3_m ckb r4 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr3_i1n r3_mb r3_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nr3_i1p r3_mb r3_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr3_i2n r3_mf r3_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr3_i2p r3_mf r3_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr3_t2n r3_m ckb r3_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr3_t2p r3_m ckc r3_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr3_t3n r3_s ckb r3_mb vss nmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr3_t3p r3_s ckc r3_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr3_i3n r3 r3_s vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr3_i3p r3 r3_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr3_i4n r3_sf r3 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr3_i4p r3_sf r3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr3_t4n r3_s ckc r3_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr3_t4p r3_s ckb r3_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr2_t1n r2_m ckc r3 vss nmos_rvt l=20n nfin=1 $ minimum size
Nr2_t1p r2_m ckb r3 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr2_i1n r2_mb r2_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nr2_i1p r2_mb r2_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr2_i2n r2_mf r2_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr2_i2p r2_mf r2_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr2_t2n r2_m ckb r2_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr2_t2p r2_m ckc r2_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr2_t3n r2_s ckb r2_mb vss nmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr2_t3p r2_s ckc r2_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr2_i3n r2 r2_s vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr2_i3p r2 r2_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr2_i4n r2_sf r2 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr2_i4p r2_sf r2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr2_t4n r2_s ckc r2_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr2_t4p r2_s ckb r2_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr1_t1n r1_m ckc r2 vss nmos_rvt l=20n nfin=1 $ minimum size
Nr1_t1p r1_m ckb r2 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr1_i1n r1_mb r1_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nr1_i1p r1_mb r1_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr1_i2n r1_mf r1_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr1_i2p r1_mf r1_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr1_t2n r1_m ckb r1_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr1_t2p r1_m ckc r1_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr1_t3n r1_s ckb r1_mb vss nmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr1_t3p r1_s ckc r1_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr1_i3n r1 r1_s vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr1_i3p r1 r1_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr1_i4n r1_sf r1 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr1_i4p r1_sf r1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr1_t4n r1_s ckc r1_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr1_t4p r1_s ckb r1_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr0_t1n r0_m ckc r1 vss nmos_rvt l=20n nfin=1 $ minimum size
Nr0_t1p r0_m ckb r1 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr0_i1n r0_mb r0_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nr0_i1p r0_mb r0_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nr0_i2n r0_mf r0_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr0_i2p r0_mf r0_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr0_t2n r0_m ckb r0_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr0_t2p r0_m ckc r0_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nr0_t3n r0_s ckb r0_mb vss nmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr0_t3p r0_s ckc r0_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the odd word loads half a cycle after its shift
Nr0_i3n r0 r0_s vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr0_i3p r0 r0_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the next stage and a word flop
Nr0_i4n r0_sf r0 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nr0_i4p r0_sf r0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nr0_t4n r0_s ckc r0_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nr0_t4p r0_s ckb r0_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch

* sample the word clock on the rising strobe edge
* ck8 here is div8's early copy, one strobe cycle ahead of the FIFO's, and cks is the odd strobe
* phase in both instances. p0 therefore samples it a whole strobe period after div8 launched it,
* and p1 sees it on the same edge as the FIFO's ck8 was seen before. Sampled on the even falling
* edge, ck8 had less than half a period.
Np0_t1n p0_m cksc ck8 vss nmos_rvt l=20n nfin=2 $ two fins, the even p1 takes p0 half a cycle later
Np0_t1p p0_m cksb ck8 vdd pmos_rvt l=20n nfin=2 $ two fins, the even p1 takes p0 half a cycle later
Np0_i1n p0_mb p0_m vss vss nmos_rvt l=20n nfin=2 $ two fins, the even p1 takes p0 half a cycle later
Np0_i1p p0_mb p0_m vdd vdd pmos_rvt l=20n nfin=2 $ two fins, the even p1 takes p0 half a cycle later
Np0_i2n p0_mf p0_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Np0_i2p p0_mf p0_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Np0_t2n p0_m cksb p0_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Np0_t2p p0_m cksc p0_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Np0_t3n p0_s cksb p0_mb vss nmos_rvt l=20n nfin=2 $ two fins, the even p1 takes p0 half a cycle later
Np0_t3p p0_s cksc p0_mb vdd pmos_rvt l=20n nfin=2 $ two fins, the even p1 takes p0 half a cycle later
Np0_i3n p0 p0_s vss vss nmos_rvt l=20n nfin=2 $ two fins, the even p1 takes p0 half a cycle later
Np0_i3p p0 p0_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, the even p1 takes p0 half a cycle later
Np0_i4n p0_sf p0 vss vss nmos_rvt l=20n nfin=1 $ keeper
Np0_i4p p0_sf p0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Np0_t4n p0_s cksc p0_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Np0_t4p p0_s cksb p0_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch

* retime onto the falling edge of ck
* In the odd instance p1 takes p0 on the same edge. Only a falling p0 moves the load, and it passes
* the master's NMOS stack, which shuts on ck itself before p0 moves. The stack opens on ckc, because
* an NMOS on ck alone let p0 through master and slave at once on the other edge at ff.
Np1_t1n p1_x ck p0 vss nmos_rvt l=20n nfin=4 $ on ck itself, shuts before p0 moves; four fins as a stack of two
Np1_t1m p1_m ckc p1_x vss nmos_rvt l=20n nfin=4 $ on ckc, opens only after the slave has shut
Np1_t1p p1_m ckb p0 vdd pmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np1_i1n p1_mb p1_m vss vss nmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np1_i1p p1_mb p1_m vdd vdd pmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np1_i2n p1_mf p1_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Np1_i2p p1_mf p1_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Np1_t2n p1_m ckb p1_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Np1_t2p p1_m ckc p1_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Np1_t3n p1_s ckb p1_mb vss nmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np1_t3p p1_s ckc p1_mb vdd pmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np1_i3n p1 p1_s vss vss nmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np1_i3p p1 p1_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np1_i4n p1_sf p1 vss vss nmos_rvt l=20n nfin=1 $ keeper
Np1_i4p p1_sf p1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Np1_t4n p1_s ckc p1_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Np1_t4p p1_s ckb p1_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Np2_t1n p2_m ckc p1 vss nmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np2_t1p p2_m ckb p1 vdd pmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np2_i1n p2_mb p2_m vss vss nmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np2_i1p p2_mb p2_m vdd vdd pmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np2_i2n p2_mf p2_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Np2_i2p p2_mf p2_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Np2_t2n p2_m ckb p2_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Np2_t2p p2_m ckc p2_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Np2_t3n p2_s ckb p2_mb vss nmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np2_t3p p2_s ckc p2_mb vdd pmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np2_i3n p2 p2_s vss vss nmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np2_i3p p2 p2_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, load settles within the odd high phase
Np2_i4n p2_sf p2 vss vss nmos_rvt l=20n nfin=1 $ keeper
Np2_i4p p2_sf p2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Np2_t4n p2_s ckc p2_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Np2_t4p p2_s ckb p2_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch

* load on the next rising edge after p1 sees ck8 fall
Nldn1 load p1 vss vss nmos_rvt l=20n nfin=2 $ two fins, settles before the gate opens
Nldn2 load p2_s vss vss nmos_rvt l=20n nfin=2 $ two fins, settles before the gate opens
Nldp1 load p1 ld_x vdd pmos_rvt l=20n nfin=2 $ two fins, settles before the gate opens
Nldp2 ld_x p2_s vdd vdd pmos_rvt l=20n nfin=2 $ two fins, settles before the gate opens
Ngaten1 gckb ckc gate_x vss nmos_rvt l=20n nfin=2 $ two fins, drives the gated clock driver
Ngaten2 gate_x load vss vss nmos_rvt l=20n nfin=2 $ two fins, drives the gated clock driver
Ngatep1 gckb ckc vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the gated clock driver
Ngatep2 gckb load vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the gated clock driver
Ngckn gck gckb vss vss nmos_rvt l=20n nfin=4 $ eight flops, four fins for a sharp load edge
Ngckp gck gckb vdd vdd pmos_rvt l=20n nfin=4 $ eight flops, four fins for a sharp load edge
Ngckin gckn gck vss vss nmos_rvt l=20n nfin=4 $ eight flops, four fins for a sharp load edge
Ngckip gckn gck vdd vdd pmos_rvt l=20n nfin=4 $ eight flops, four fins for a sharp load edge

* word register
Nw0_t1n w0_m gckn r0 vss nmos_rvt l=20n nfin=1 $ minimum size
Nw0_t1p w0_m gck r0 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw0_i1n w0_mb w0_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw0_i1p w0_mb w0_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw0_i2n w0_mf w0_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw0_i2p w0_mf w0_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw0_t2n w0_m gck w0_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw0_t2p w0_m gckn w0_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw0_t3n w0_s gck w0_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nw0_t3p w0_s gckn w0_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw0_i3n q0 w0_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw0_i3p q0 w0_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw0_i4n w0_sf q0 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw0_i4p w0_sf q0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw0_t4n w0_s gckn w0_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw0_t4p w0_s gck w0_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw1_t1n w1_m gckn r1 vss nmos_rvt l=20n nfin=1 $ minimum size
Nw1_t1p w1_m gck r1 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw1_i1n w1_mb w1_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw1_i1p w1_mb w1_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw1_i2n w1_mf w1_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw1_i2p w1_mf w1_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw1_t2n w1_m gck w1_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw1_t2p w1_m gckn w1_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw1_t3n w1_s gck w1_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nw1_t3p w1_s gckn w1_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw1_i3n q1 w1_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw1_i3p q1 w1_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw1_i4n w1_sf q1 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw1_i4p w1_sf q1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw1_t4n w1_s gckn w1_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw1_t4p w1_s gck w1_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw2_t1n w2_m gckn r2 vss nmos_rvt l=20n nfin=1 $ minimum size
Nw2_t1p w2_m gck r2 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw2_i1n w2_mb w2_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw2_i1p w2_mb w2_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw2_i2n w2_mf w2_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw2_i2p w2_mf w2_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw2_t2n w2_m gck w2_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw2_t2p w2_m gckn w2_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw2_t3n w2_s gck w2_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nw2_t3p w2_s gckn w2_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw2_i3n q2 w2_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw2_i3p q2 w2_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw2_i4n w2_sf q2 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw2_i4p w2_sf q2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw2_t4n w2_s gckn w2_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw2_t4p w2_s gck w2_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw3_t1n w3_m gckn r3 vss nmos_rvt l=20n nfin=1 $ minimum size
Nw3_t1p w3_m gck r3 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw3_i1n w3_mb w3_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw3_i1p w3_mb w3_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw3_i2n w3_mf w3_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw3_i2p w3_mf w3_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw3_t2n w3_m gck w3_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw3_t2p w3_m gckn w3_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw3_t3n w3_s gck w3_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nw3_t3p w3_s gckn w3_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw3_i3n q3 w3_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw3_i3p q3 w3_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw3_i4n w3_sf q3 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw3_i4p w3_sf q3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw3_t4n w3_s gckn w3_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw3_t4p w3_s gck w3_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw4_t1n w4_m gckn r4 vss nmos_rvt l=20n nfin=1 $ minimum size
Nw4_t1p w4_m gck r4 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw4_i1n w4_mb w4_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw4_i1p w4_mb w4_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw4_i2n w4_mf w4_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw4_i2p w4_mf w4_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw4_t2n w4_m gck w4_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw4_t2p w4_m gckn w4_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw4_t3n w4_s gck w4_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nw4_t3p w4_s gckn w4_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw4_i3n q4 w4_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw4_i3p q4 w4_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw4_i4n w4_sf q4 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw4_i4p w4_sf q4 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw4_t4n w4_s gckn w4_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw4_t4p w4_s gck w4_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw5_t1n w5_m gckn r5 vss nmos_rvt l=20n nfin=1 $ minimum size
Nw5_t1p w5_m gck r5 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw5_i1n w5_mb w5_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw5_i1p w5_mb w5_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw5_i2n w5_mf w5_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw5_i2p w5_mf w5_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw5_t2n w5_m gck w5_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw5_t2p w5_m gckn w5_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw5_t3n w5_s gck w5_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nw5_t3p w5_s gckn w5_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw5_i3n q5 w5_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw5_i3p q5 w5_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw5_i4n w5_sf q5 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw5_i4p w5_sf q5 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw5_t4n w5_s gckn w5_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw5_t4p w5_s gck w5_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw6_t1n w6_m gckn r6 vss nmos_rvt l=20n nfin=1 $ minimum size
Nw6_t1p w6_m gck r6 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw6_i1n w6_mb w6_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw6_i1p w6_mb w6_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw6_i2n w6_mf w6_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw6_i2p w6_mf w6_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw6_t2n w6_m gck w6_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw6_t2p w6_m gckn w6_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw6_t3n w6_s gck w6_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nw6_t3p w6_s gckn w6_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw6_i3n q6 w6_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw6_i3p q6 w6_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw6_i4n w6_sf q6 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw6_i4p w6_sf q6 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw6_t4n w6_s gckn w6_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw6_t4p w6_s gck w6_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw7_t1n w7_m gckn r7 vss nmos_rvt l=20n nfin=1 $ minimum size
Nw7_t1p w7_m gck r7 vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw7_i1n w7_mb w7_m vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw7_i1p w7_mb w7_m vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw7_i2n w7_mf w7_mb vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw7_i2p w7_mf w7_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw7_t2n w7_m gck w7_mf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw7_t2p w7_m gckn w7_mf vdd pmos_rvt l=20n nfin=1 $ keeper switch
Nw7_t3n w7_s gck w7_mb vss nmos_rvt l=20n nfin=1 $ minimum size
Nw7_t3p w7_s gckn w7_mb vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw7_i3n q7 w7_s vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nw7_i3p q7 w7_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nw7_i4n w7_sf q7 vss vss nmos_rvt l=20n nfin=1 $ keeper
Nw7_i4p w7_sf q7 vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nw7_t4n w7_s gckn w7_sf vss nmos_rvt l=20n nfin=1 $ keeper switch
Nw7_t4p w7_s gck w7_sf vdd pmos_rvt l=20n nfin=1 $ keeper switch

* wire loads
Cw_ckb ckb vss '0.15f*wirescale*cscale'
Cw_ckc ckc vss '0.15f*wirescale*cscale'
Cw_cksb cksb vss '0.15f*wirescale*cscale'
Cw_cksc cksc vss '0.15f*wirescale*cscale'
Cw_r7_m r7_m vss '0.15f*wirescale*cscale'
Cw_r7_mb r7_mb vss '0.15f*wirescale*cscale'
Cw_r7_mf r7_mf vss '0.15f*wirescale*cscale'
Cw_r7_s r7_s vss '0.15f*wirescale*cscale'
Cw_r7 r7 vss '0.15f*wirescale*cscale'
Cw_r7_sf r7_sf vss '0.15f*wirescale*cscale'
Cw_r6_m r6_m vss '0.15f*wirescale*cscale'
Cw_r6_mb r6_mb vss '0.15f*wirescale*cscale'
Cw_r6_mf r6_mf vss '0.15f*wirescale*cscale'
Cw_r6_s r6_s vss '0.15f*wirescale*cscale'
Cw_r6 r6 vss '0.15f*wirescale*cscale'
Cw_r6_sf r6_sf vss '0.15f*wirescale*cscale'
Cw_r5_m r5_m vss '0.15f*wirescale*cscale'
Cw_r5_mb r5_mb vss '0.15f*wirescale*cscale'
Cw_r5_mf r5_mf vss '0.15f*wirescale*cscale'
Cw_r5_s r5_s vss '0.15f*wirescale*cscale'
Cw_r5 r5 vss '0.15f*wirescale*cscale'
Cw_r5_sf r5_sf vss '0.15f*wirescale*cscale'
Cw_r4_m r4_m vss '0.15f*wirescale*cscale'
Cw_r4_mb r4_mb vss '0.15f*wirescale*cscale'
Cw_r4_mf r4_mf vss '0.15f*wirescale*cscale'
Cw_r4_s r4_s vss '0.15f*wirescale*cscale'
Cw_r4 r4 vss '0.15f*wirescale*cscale'
Cw_r4_sf r4_sf vss '0.15f*wirescale*cscale'
Cw_r3_m r3_m vss '0.15f*wirescale*cscale'
Cw_r3_mb r3_mb vss '0.15f*wirescale*cscale'
Cw_r3_mf r3_mf vss '0.15f*wirescale*cscale'
Cw_r3_s r3_s vss '0.15f*wirescale*cscale'
Cw_r3 r3 vss '0.15f*wirescale*cscale'
Cw_r3_sf r3_sf vss '0.15f*wirescale*cscale'
Cw_r2_m r2_m vss '0.15f*wirescale*cscale'
Cw_r2_mb r2_mb vss '0.15f*wirescale*cscale'
Cw_r2_mf r2_mf vss '0.15f*wirescale*cscale'
Cw_r2_s r2_s vss '0.15f*wirescale*cscale'
Cw_r2 r2 vss '0.15f*wirescale*cscale'
Cw_r2_sf r2_sf vss '0.15f*wirescale*cscale'
Cw_r1_m r1_m vss '0.15f*wirescale*cscale'
Cw_r1_mb r1_mb vss '0.15f*wirescale*cscale'
Cw_r1_mf r1_mf vss '0.15f*wirescale*cscale'
Cw_r1_s r1_s vss '0.15f*wirescale*cscale'
Cw_r1 r1 vss '0.15f*wirescale*cscale'
Cw_r1_sf r1_sf vss '0.15f*wirescale*cscale'
Cw_r0_m r0_m vss '0.15f*wirescale*cscale'
Cw_r0_mb r0_mb vss '0.15f*wirescale*cscale'
Cw_r0_mf r0_mf vss '0.15f*wirescale*cscale'
Cw_r0_s r0_s vss '0.15f*wirescale*cscale'
Cw_r0 r0 vss '0.15f*wirescale*cscale'
Cw_r0_sf r0_sf vss '0.15f*wirescale*cscale'
Cw_p0_m p0_m vss '0.15f*wirescale*cscale'
Cw_p0_mb p0_mb vss '0.15f*wirescale*cscale'
Cw_p0_mf p0_mf vss '0.15f*wirescale*cscale'
Cw_p0_s p0_s vss '0.15f*wirescale*cscale'
Cw_p0 p0 vss '0.15f*wirescale*cscale'
Cw_p0_sf p0_sf vss '0.15f*wirescale*cscale'
Cw_p1_x p1_x vss '0.15f*wirescale*cscale'
Cw_p1_m p1_m vss '0.15f*wirescale*cscale'
Cw_p1_mb p1_mb vss '0.15f*wirescale*cscale'
Cw_p1_mf p1_mf vss '0.15f*wirescale*cscale'
Cw_p1_s p1_s vss '0.15f*wirescale*cscale'
Cw_p1 p1 vss '0.15f*wirescale*cscale'
Cw_p1_sf p1_sf vss '0.15f*wirescale*cscale'
Cw_p2_m p2_m vss '0.15f*wirescale*cscale'
Cw_p2_mb p2_mb vss '0.15f*wirescale*cscale'
Cw_p2_mf p2_mf vss '0.15f*wirescale*cscale'
Cw_p2_s p2_s vss '0.15f*wirescale*cscale'
Cw_p2 p2 vss '0.15f*wirescale*cscale'
Cw_p2_sf p2_sf vss '0.15f*wirescale*cscale'
Cw_load load vss '0.15f*wirescale*cscale'
Cw_ld_x ld_x vss '0.15f*wirescale*cscale'
Cw_gckb gckb vss '0.15f*wirescale*cscale'
Cw_gate_x gate_x vss '0.15f*wirescale*cscale'
Cw_gck gck vss '0.15f*wirescale*cscale'
Cw_gckn gckn vss '0.15f*wirescale*cscale'
Cw_w0_m w0_m vss '0.15f*wirescale*cscale'
Cw_w0_mb w0_mb vss '0.15f*wirescale*cscale'
Cw_w0_mf w0_mf vss '0.15f*wirescale*cscale'
Cw_w0_s w0_s vss '0.15f*wirescale*cscale'
Cw_q0 q0 vss '0.15f*wirescale*cscale'
Cw_w0_sf w0_sf vss '0.15f*wirescale*cscale'
Cw_w1_m w1_m vss '0.15f*wirescale*cscale'
Cw_w1_mb w1_mb vss '0.15f*wirescale*cscale'
Cw_w1_mf w1_mf vss '0.15f*wirescale*cscale'
Cw_w1_s w1_s vss '0.15f*wirescale*cscale'
Cw_q1 q1 vss '0.15f*wirescale*cscale'
Cw_w1_sf w1_sf vss '0.15f*wirescale*cscale'
Cw_w2_m w2_m vss '0.15f*wirescale*cscale'
Cw_w2_mb w2_mb vss '0.15f*wirescale*cscale'
Cw_w2_mf w2_mf vss '0.15f*wirescale*cscale'
Cw_w2_s w2_s vss '0.15f*wirescale*cscale'
Cw_q2 q2 vss '0.15f*wirescale*cscale'
Cw_w2_sf w2_sf vss '0.15f*wirescale*cscale'
Cw_w3_m w3_m vss '0.15f*wirescale*cscale'
Cw_w3_mb w3_mb vss '0.15f*wirescale*cscale'
Cw_w3_mf w3_mf vss '0.15f*wirescale*cscale'
Cw_w3_s w3_s vss '0.15f*wirescale*cscale'
Cw_q3 q3 vss '0.15f*wirescale*cscale'
Cw_w3_sf w3_sf vss '0.15f*wirescale*cscale'
Cw_w4_m w4_m vss '0.15f*wirescale*cscale'
Cw_w4_mb w4_mb vss '0.15f*wirescale*cscale'
Cw_w4_mf w4_mf vss '0.15f*wirescale*cscale'
Cw_w4_s w4_s vss '0.15f*wirescale*cscale'
Cw_q4 q4 vss '0.15f*wirescale*cscale'
Cw_w4_sf w4_sf vss '0.15f*wirescale*cscale'
Cw_w5_m w5_m vss '0.15f*wirescale*cscale'
Cw_w5_mb w5_mb vss '0.15f*wirescale*cscale'
Cw_w5_mf w5_mf vss '0.15f*wirescale*cscale'
Cw_w5_s w5_s vss '0.15f*wirescale*cscale'
Cw_q5 q5 vss '0.15f*wirescale*cscale'
Cw_w5_sf w5_sf vss '0.15f*wirescale*cscale'
Cw_w6_m w6_m vss '0.15f*wirescale*cscale'
Cw_w6_mb w6_mb vss '0.15f*wirescale*cscale'
Cw_w6_mf w6_mf vss '0.15f*wirescale*cscale'
Cw_w6_s w6_s vss '0.15f*wirescale*cscale'
Cw_q6 q6 vss '0.15f*wirescale*cscale'
Cw_w6_sf w6_sf vss '0.15f*wirescale*cscale'
Cw_w7_m w7_m vss '0.15f*wirescale*cscale'
Cw_w7_mb w7_mb vss '0.15f*wirescale*cscale'
Cw_w7_mf w7_mf vss '0.15f*wirescale*cscale'
Cw_w7_s w7_s vss '0.15f*wirescale*cscale'
Cw_q7 q7 vss '0.15f*wirescale*cscale'
Cw_w7_sf w7_sf vss '0.15f*wirescale*cscale'
.ends demux8
