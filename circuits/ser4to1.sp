* ser4to1
.subckt ser4to1 q0 q1 q2 q3 ph0 ph90 ph180 ph270 dout q1r vdd vss

* buffer the phases
* Every phase drives the same two inverters, so the mux phases stay matched
* although only ph90 and ph270 clock the flops.
Nb0ap ph0_a ph0 vdd vdd pmos_lvt l=20n nfin=2 $ small load on the bench phase
Nb0an ph0_a ph0 vss vss nmos_lvt l=20n nfin=2 $ small load on the bench phase
Nb0mp m0 ph0_a vdd vdd pmos_lvt l=20n nfin=4 $ drives 24 fins of mux clock gates
Nb0mn m0 ph0_a vss vss nmos_lvt l=20n nfin=4 $ drives 24 fins of mux clock gates
Nb0fp k0 ph0_a vdd vdd pmos_lvt l=20n nfin=3 $ drives the clocks of four flops
Nb0fn k0 ph0_a vss vss nmos_lvt l=20n nfin=3 $ drives the clocks of four flops
Nb1ap ph90_a ph90 vdd vdd pmos_lvt l=20n nfin=2 $ small load on the bench phase
Nb1an ph90_a ph90 vss vss nmos_lvt l=20n nfin=2 $ small load on the bench phase
Nb1mp m1 ph90_a vdd vdd pmos_lvt l=20n nfin=4 $ drives 24 fins of mux clock gates
Nb1mn m1 ph90_a vss vss nmos_lvt l=20n nfin=4 $ drives 24 fins of mux clock gates
Nb1fp k1 ph90_a vdd vdd pmos_lvt l=20n nfin=3 $ drives the clocks of four flops
Nb1fn k1 ph90_a vss vss nmos_lvt l=20n nfin=3 $ drives the clocks of four flops
Nb2ap ph180_a ph180 vdd vdd pmos_lvt l=20n nfin=2 $ small load on the bench phase
Nb2an ph180_a ph180 vss vss nmos_lvt l=20n nfin=2 $ small load on the bench phase
Nb2mp m2 ph180_a vdd vdd pmos_lvt l=20n nfin=4 $ drives 24 fins of mux clock gates
Nb2mn m2 ph180_a vss vss nmos_lvt l=20n nfin=4 $ drives 24 fins of mux clock gates
Nb2fp k2 ph180_a vdd vdd pmos_lvt l=20n nfin=3 $ drives the clocks of four flops
Nb2fn k2 ph180_a vss vss nmos_lvt l=20n nfin=3 $ drives the clocks of four flops
Nb3ap ph270_a ph270 vdd vdd pmos_lvt l=20n nfin=2 $ small load on the bench phase
Nb3an ph270_a ph270 vss vss nmos_lvt l=20n nfin=2 $ small load on the bench phase
Nb3mp m3 ph270_a vdd vdd pmos_lvt l=20n nfin=4 $ drives 24 fins of mux clock gates
Nb3mn m3 ph270_a vss vss nmos_lvt l=20n nfin=4 $ drives 24 fins of mux clock gates
Nb3fp k3 ph270_a vdd vdd pmos_lvt l=20n nfin=3 $ drives the clocks of four flops
Nb3fn k3 ph270_a vss vss nmos_lvt l=20n nfin=3 $ drives the clocks of four flops

* retime q0 and q1 on ph270, q2 and q3 on ph90
Nr0tin r0_m1 k1 q0 vss nmos_lvt l=20n nfin=1 $ min, data settles a UI early
Nr0tip r0_m1 k3 q0 vdd pmos_lvt l=20n nfin=1 $ min, data settles a UI early
Nr0imp r0_m2 r0_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one gate pair
Nr0imn r0_m2 r0_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one gate pair
Nr0kmpe r0_m1 k1 r0km_p vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr0kmpd r0km_p r0_m2 vdd vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr0kmne r0_m1 k3 r0km_n vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr0kmnd r0km_n r0_m2 vss vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr0ton r0_s1 k3 r0_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nr0top r0_s1 k1 r0_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nr0iqp r0 r0_s1 vdd vdd pmos_lvt l=20n nfin=2 $ fanout of two gates and wire
Nr0iqn r0 r0_s1 vss vss nmos_lvt l=20n nfin=2 $ fanout of two gates and wire
Nr0kspe r0_s1 k3 r0ks_p vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr0kspd r0ks_p r0 vdd vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr0ksne r0_s1 k1 r0ks_n vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr0ksnd r0ks_n r0 vss vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr1tin r1_m1 k1 q1 vss nmos_lvt l=20n nfin=1 $ min, data settles a UI early
Nr1tip r1_m1 k3 q1 vdd pmos_lvt l=20n nfin=1 $ min, data settles a UI early
Nr1imp r1_m2 r1_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one gate pair
Nr1imn r1_m2 r1_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one gate pair
Nr1kmpe r1_m1 k1 r1km_p vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr1kmpd r1km_p r1_m2 vdd vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr1kmne r1_m1 k3 r1km_n vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr1kmnd r1km_n r1_m2 vss vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr1ton r1_s1 k3 r1_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nr1top r1_s1 k1 r1_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nr1iqp q1r r1_s1 vdd vdd pmos_lvt l=20n nfin=2 $ fanout of two gates and wire
Nr1iqn q1r r1_s1 vss vss nmos_lvt l=20n nfin=2 $ fanout of two gates and wire
Nr1kspe r1_s1 k3 r1ks_p vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr1kspd r1ks_p q1r vdd vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr1ksne r1_s1 k1 r1ks_n vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr1ksnd r1ks_n q1r vss vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr2tin r2_m1 k3 q2 vss nmos_lvt l=20n nfin=1 $ min, data settles a UI early
Nr2tip r2_m1 k1 q2 vdd pmos_lvt l=20n nfin=1 $ min, data settles a UI early
Nr2imp r2_m2 r2_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one gate pair
Nr2imn r2_m2 r2_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one gate pair
Nr2kmpe r2_m1 k3 r2km_p vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr2kmpd r2km_p r2_m2 vdd vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr2kmne r2_m1 k1 r2km_n vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr2kmnd r2km_n r2_m2 vss vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr2ton r2_s1 k1 r2_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nr2top r2_s1 k3 r2_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nr2iqp r2 r2_s1 vdd vdd pmos_lvt l=20n nfin=2 $ fanout of two gates and wire
Nr2iqn r2 r2_s1 vss vss nmos_lvt l=20n nfin=2 $ fanout of two gates and wire
Nr2kspe r2_s1 k1 r2ks_p vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr2kspd r2ks_p r2 vdd vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr2ksne r2_s1 k3 r2ks_n vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr2ksnd r2ks_n r2 vss vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr3tin r3_m1 k3 q3 vss nmos_lvt l=20n nfin=1 $ min, data settles a UI early
Nr3tip r3_m1 k1 q3 vdd pmos_lvt l=20n nfin=1 $ min, data settles a UI early
Nr3imp r3_m2 r3_m1 vdd vdd pmos_lvt l=20n nfin=1 $ min, drives one gate pair
Nr3imn r3_m2 r3_m1 vss vss nmos_lvt l=20n nfin=1 $ min, drives one gate pair
Nr3kmpe r3_m1 k3 r3km_p vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr3kmpd r3km_p r3_m2 vdd vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr3kmne r3_m1 k1 r3km_n vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr3kmnd r3km_n r3_m2 vss vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr3ton r3_s1 k1 r3_m2 vss nmos_lvt l=20n nfin=1 $ min, slave input
Nr3top r3_s1 k3 r3_m2 vdd pmos_lvt l=20n nfin=1 $ min, slave input
Nr3iqp r3 r3_s1 vdd vdd pmos_lvt l=20n nfin=2 $ fanout of two gates and wire
Nr3iqn r3 r3_s1 vss vss nmos_lvt l=20n nfin=2 $ fanout of two gates and wire
Nr3kspe r3_s1 k1 r3ks_p vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr3kspd r3ks_p r3 vdd vdd pmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr3ksne r3_s1 k3 r3ks_n vss nmos_lvt l=20n nfin=1 $ min keeper, off while written
Nr3ksnd r3ks_n r3 vss vss nmos_lvt l=20n nfin=1 $ min keeper, off while written

* invert the retimed data for the complement mux
Nc0p r0b r0 vdd vdd pmos_lvt l=20n nfin=2 $ drives one window and two presets
Nc0n r0b r0 vss vss nmos_lvt l=20n nfin=2 $ drives one window and two presets
Nc1p q1rb q1r vdd vdd pmos_lvt l=20n nfin=2 $ drives one window and two presets
Nc1n q1rb q1r vss vss nmos_lvt l=20n nfin=2 $ drives one window and two presets
Nc2p r2b r2 vdd vdd pmos_lvt l=20n nfin=2 $ drives one window and two presets
Nc2n r2b r2 vss vss nmos_lvt l=20n nfin=2 $ drives one window and two presets
Nc3p r3b r3 vdd vdd pmos_lvt l=20n nfin=2 $ drives one window and two presets
Nc3n r3b r3 vss vss nmos_lvt l=20n nfin=2 $ drives one window and two presets

* select window j while phase j is high and phase j-1 has not fallen
* The node under each opening device is preset from the data, so that the charge it
* shares with x at the window edge does not depend on earlier bits.
Nw0pe x m2 w0_p1 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw0pf w0_p1 m1 w0_p2 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw0pd w0_p2 r0 vdd vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw0ne x m0 w0_n1 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw0nf w0_n1 m3 w0_n2 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw0nd w0_n2 r0 vss vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw0pn w0_n1 r0 vdd vdd pmos_lvt l=20n nfin=1 $ min, only presets a node
Nw0np w0_p1 r0 vss vss nmos_lvt l=20n nfin=1 $ min, only presets a node
Nw1pe x m3 w1_p1 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw1pf w1_p1 m2 w1_p2 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw1pd w1_p2 q1r vdd vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw1ne x m1 w1_n1 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw1nf w1_n1 m0 w1_n2 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw1nd w1_n2 q1r vss vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw1pn w1_n1 q1r vdd vdd pmos_lvt l=20n nfin=1 $ min, only presets a node
Nw1np w1_p1 q1r vss vss nmos_lvt l=20n nfin=1 $ min, only presets a node
Nw2pe x m0 w2_p1 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw2pf w2_p1 m3 w2_p2 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw2pd w2_p2 r2 vdd vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw2ne x m2 w2_n1 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw2nf w2_n1 m1 w2_n2 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw2nd w2_n2 r2 vss vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw2pn w2_n1 r2 vdd vdd pmos_lvt l=20n nfin=1 $ min, only presets a node
Nw2np w2_p1 r2 vss vss nmos_lvt l=20n nfin=1 $ min, only presets a node
Nw3pe x m1 w3_p1 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw3pf w3_p1 m0 w3_p2 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw3pd w3_p2 r3 vdd vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw3ne x m3 w3_n1 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw3nf w3_n1 m2 w3_n2 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw3nd w3_n2 r3 vss vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nw3pn w3_n1 r3 vdd vdd pmos_lvt l=20n nfin=1 $ min, only presets a node
Nw3np w3_p1 r3 vss vss nmos_lvt l=20n nfin=1 $ min, only presets a node

* select window j on xb with the inverted data
Nwb0pe xb m2 wb0_p1 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb0pf wb0_p1 m1 wb0_p2 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb0pd wb0_p2 r0b vdd vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb0ne xb m0 wb0_n1 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb0nf wb0_n1 m3 wb0_n2 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb0nd wb0_n2 r0b vss vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb0pn wb0_n1 r0b vdd vdd pmos_lvt l=20n nfin=1 $ min, only presets a node
Nwb0np wb0_p1 r0b vss vss nmos_lvt l=20n nfin=1 $ min, only presets a node
Nwb1pe xb m3 wb1_p1 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb1pf wb1_p1 m2 wb1_p2 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb1pd wb1_p2 q1rb vdd vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb1ne xb m1 wb1_n1 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb1nf wb1_n1 m0 wb1_n2 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb1nd wb1_n2 q1rb vss vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb1pn wb1_n1 q1rb vdd vdd pmos_lvt l=20n nfin=1 $ min, only presets a node
Nwb1np wb1_p1 q1rb vss vss nmos_lvt l=20n nfin=1 $ min, only presets a node
Nwb2pe xb m0 wb2_p1 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb2pf wb2_p1 m3 wb2_p2 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb2pd wb2_p2 r2b vdd vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb2ne xb m2 wb2_n1 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb2nf wb2_n1 m1 wb2_n2 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb2nd wb2_n2 r2b vss vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb2pn wb2_n1 r2b vdd vdd pmos_lvt l=20n nfin=1 $ min, only presets a node
Nwb2np wb2_p1 r2b vss vss nmos_lvt l=20n nfin=1 $ min, only presets a node
Nwb3pe xb m1 wb3_p1 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb3pf wb3_p1 m0 wb3_p2 vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb3pd wb3_p2 r3b vdd vdd pmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb3ne xb m3 wb3_n1 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb3nf wb3_n1 m2 wb3_n2 vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb3nd wb3_n2 r3b vss vss nmos_lvt l=20n nfin=3 $ three-stack, one of two on each edge of x
Nwb3pn wb3_n1 r3b vdd vdd pmos_lvt l=20n nfin=1 $ min, only presets a node
Nwb3np wb3_p1 r3b vss vss nmos_lvt l=20n nfin=1 $ min, only presets a node

* couple x and xb
* Every edge of x is pulled by an NMOS stack on one node and a PMOS stack on the other,
* so the balance of dout's rising and falling edges stays put as the P to N ratio moves.
Nxap xb x vdd vdd pmos_lvt l=20n nfin=2 $ weaker than a window, only ties the edges
Nxan xb x vss vss nmos_lvt l=20n nfin=2 $ weaker than a window, only ties the edges
Nxbp x xb vdd vdd pmos_lvt l=20n nfin=2 $ weaker than a window, only ties the edges
Nxbn x xb vss vss nmos_lvt l=20n nfin=2 $ weaker than a window, only ties the edges

* drive the pre-driver input
Nodp dout x vdd vdd pmos_lvt l=20n nfin=4 $ drives about 2 fF
Nodn dout x vss vss nmos_lvt l=20n nfin=4 $ drives about 2 fF

* wire loads
Cw_ph0_a ph0_a vss '0.15f*wirescale*cscale'
Cw_m0 m0 vss '0.15f*wirescale*cscale'
Cw_k0 k0 vss '0.15f*wirescale*cscale'
Cw_ph90_a ph90_a vss '0.15f*wirescale*cscale'
Cw_m1 m1 vss '0.15f*wirescale*cscale'
Cw_k1 k1 vss '0.15f*wirescale*cscale'
Cw_ph180_a ph180_a vss '0.15f*wirescale*cscale'
Cw_m2 m2 vss '0.15f*wirescale*cscale'
Cw_k2 k2 vss '0.15f*wirescale*cscale'
Cw_ph270_a ph270_a vss '0.15f*wirescale*cscale'
Cw_m3 m3 vss '0.15f*wirescale*cscale'
Cw_k3 k3 vss '0.15f*wirescale*cscale'
Cw_r0_m1 r0_m1 vss '0.15f*wirescale*cscale'
Cw_r0_m2 r0_m2 vss '0.15f*wirescale*cscale'
Cw_r0km_p r0km_p vss '0.15f*wirescale*cscale'
Cw_r0km_n r0km_n vss '0.15f*wirescale*cscale'
Cw_r0_s1 r0_s1 vss '0.15f*wirescale*cscale'
Cw_r0 r0 vss '0.15f*wirescale*cscale'
Cw_r0ks_p r0ks_p vss '0.15f*wirescale*cscale'
Cw_r0ks_n r0ks_n vss '0.15f*wirescale*cscale'
Cw_r1_m1 r1_m1 vss '0.15f*wirescale*cscale'
Cw_r1_m2 r1_m2 vss '0.15f*wirescale*cscale'
Cw_r1km_p r1km_p vss '0.15f*wirescale*cscale'
Cw_r1km_n r1km_n vss '0.15f*wirescale*cscale'
Cw_r1_s1 r1_s1 vss '0.15f*wirescale*cscale'
Cw_q1r q1r vss '0.15f*wirescale*cscale'
Cw_r1ks_p r1ks_p vss '0.15f*wirescale*cscale'
Cw_r1ks_n r1ks_n vss '0.15f*wirescale*cscale'
Cw_r2_m1 r2_m1 vss '0.15f*wirescale*cscale'
Cw_r2_m2 r2_m2 vss '0.15f*wirescale*cscale'
Cw_r2km_p r2km_p vss '0.15f*wirescale*cscale'
Cw_r2km_n r2km_n vss '0.15f*wirescale*cscale'
Cw_r2_s1 r2_s1 vss '0.15f*wirescale*cscale'
Cw_r2 r2 vss '0.15f*wirescale*cscale'
Cw_r2ks_p r2ks_p vss '0.15f*wirescale*cscale'
Cw_r2ks_n r2ks_n vss '0.15f*wirescale*cscale'
Cw_r3_m1 r3_m1 vss '0.15f*wirescale*cscale'
Cw_r3_m2 r3_m2 vss '0.15f*wirescale*cscale'
Cw_r3km_p r3km_p vss '0.15f*wirescale*cscale'
Cw_r3km_n r3km_n vss '0.15f*wirescale*cscale'
Cw_r3_s1 r3_s1 vss '0.15f*wirescale*cscale'
Cw_r3 r3 vss '0.15f*wirescale*cscale'
Cw_r3ks_p r3ks_p vss '0.15f*wirescale*cscale'
Cw_r3ks_n r3ks_n vss '0.15f*wirescale*cscale'
Cw_x x vss '0.15f*wirescale*cscale'
Cw_w0_p1 w0_p1 vss '0.15f*wirescale*cscale'
Cw_w0_p2 w0_p2 vss '0.15f*wirescale*cscale'
Cw_w0_n1 w0_n1 vss '0.15f*wirescale*cscale'
Cw_w0_n2 w0_n2 vss '0.15f*wirescale*cscale'
Cw_w1_p1 w1_p1 vss '0.15f*wirescale*cscale'
Cw_w1_p2 w1_p2 vss '0.15f*wirescale*cscale'
Cw_w1_n1 w1_n1 vss '0.15f*wirescale*cscale'
Cw_w1_n2 w1_n2 vss '0.15f*wirescale*cscale'
Cw_w2_p1 w2_p1 vss '0.15f*wirescale*cscale'
Cw_w2_p2 w2_p2 vss '0.15f*wirescale*cscale'
Cw_w2_n1 w2_n1 vss '0.15f*wirescale*cscale'
Cw_w2_n2 w2_n2 vss '0.15f*wirescale*cscale'
Cw_w3_p1 w3_p1 vss '0.15f*wirescale*cscale'
Cw_w3_p2 w3_p2 vss '0.15f*wirescale*cscale'
Cw_w3_n1 w3_n1 vss '0.15f*wirescale*cscale'
Cw_w3_n2 w3_n2 vss '0.15f*wirescale*cscale'
Cw_wb0_p1 wb0_p1 vss '0.15f*wirescale*cscale'
Cw_wb0_p2 wb0_p2 vss '0.15f*wirescale*cscale'
Cw_wb0_n1 wb0_n1 vss '0.15f*wirescale*cscale'
Cw_wb0_n2 wb0_n2 vss '0.15f*wirescale*cscale'
Cw_wb1_p1 wb1_p1 vss '0.15f*wirescale*cscale'
Cw_wb1_p2 wb1_p2 vss '0.15f*wirescale*cscale'
Cw_wb1_n1 wb1_n1 vss '0.15f*wirescale*cscale'
Cw_wb1_n2 wb1_n2 vss '0.15f*wirescale*cscale'
Cw_wb2_p1 wb2_p1 vss '0.15f*wirescale*cscale'
Cw_wb2_p2 wb2_p2 vss '0.15f*wirescale*cscale'
Cw_wb2_n1 wb2_n1 vss '0.15f*wirescale*cscale'
Cw_wb2_n2 wb2_n2 vss '0.15f*wirescale*cscale'
Cw_wb3_p1 wb3_p1 vss '0.15f*wirescale*cscale'
Cw_wb3_p2 wb3_p2 vss '0.15f*wirescale*cscale'
Cw_wb3_n1 wb3_n1 vss '0.15f*wirescale*cscale'
Cw_wb3_n2 wb3_n2 vss '0.15f*wirescale*cscale'
Cw_xb xb vss '0.15f*wirescale*cscale'
Cw_r0b r0b vss '0.15f*wirescale*cscale'
Cw_q1rb q1rb vss '0.15f*wirescale*cscale'
Cw_r2b r2b vss '0.15f*wirescale*cscale'
Cw_r3b r3b vss '0.15f*wirescale*cscale'
Cw_dout dout vss '0.15f*wirescale*cscale'
.ends ser4to1
