* demux8 behavioural
.subckt demux8 d ck cks ck8 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* shift on the falling edge
Br7m r7m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(d,vss)-0.5*v(vdd,vss))/50m)))-v(r7m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr7m r7m vss 1f
Rr7m r7m vss 1g
Br7s r7 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(r7m,vss)-0.5*v(vdd,vss))/50m))-v(r7,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr7s r7 vss 1f
Rr7s r7 vss 1g
Br6m r6m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(r7,vss)-0.5*v(vdd,vss))/50m)))-v(r6m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr6m r6m vss 1f
Rr6m r6m vss 1g
Br6s r6 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(r6m,vss)-0.5*v(vdd,vss))/50m))-v(r6,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr6s r6 vss 1f
Rr6s r6 vss 1g
Br5m r5m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(r6,vss)-0.5*v(vdd,vss))/50m)))-v(r5m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr5m r5m vss 1f
Rr5m r5m vss 1g
Br5s r5 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(r5m,vss)-0.5*v(vdd,vss))/50m))-v(r5,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr5s r5 vss 1f
Rr5s r5 vss 1g
Br4m r4m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(r5,vss)-0.5*v(vdd,vss))/50m)))-v(r4m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr4m r4m vss 1f
Rr4m r4m vss 1g
Br4s r4 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(r4m,vss)-0.5*v(vdd,vss))/50m))-v(r4,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr4s r4 vss 1f
Rr4s r4 vss 1g
Br3m r3m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(r4,vss)-0.5*v(vdd,vss))/50m)))-v(r3m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr3m r3m vss 1f
Rr3m r3m vss 1g
Br3s r3 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(r3m,vss)-0.5*v(vdd,vss))/50m))-v(r3,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr3s r3 vss 1f
Rr3s r3 vss 1g
Br2m r2m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(r3,vss)-0.5*v(vdd,vss))/50m)))-v(r2m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr2m r2m vss 1f
Rr2m r2m vss 1g
Br2s r2 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(r2m,vss)-0.5*v(vdd,vss))/50m))-v(r2,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr2s r2 vss 1f
Rr2s r2 vss 1g
Br1m r1m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(r2,vss)-0.5*v(vdd,vss))/50m)))-v(r1m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr1m r1m vss 1f
Rr1m r1m vss 1g
Br1s r1 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(r1m,vss)-0.5*v(vdd,vss))/50m))-v(r1,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr1s r1 vss 1f
Rr1s r1 vss 1g
Br0m r0m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(r1,vss)-0.5*v(vdd,vss))/50m)))-v(r0m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr0m r0m vss 1f
Rr0m r0m vss 1g
Br0s r0 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(r0m,vss)-0.5*v(vdd,vss))/50m))-v(r0,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cr0s r0 vss 1f
Rr0s r0 vss 1g

* sample the word clock on the falling cks, then on the falling edge
Bp0m p0m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(ck8,vss)-0.5*v(vdd,vss))/50m)))-v(p0m,vss))*0.33m*0.5*(1+tanh((v(cks,vss)-0.5*v(vdd,vss))/50m))
Cp0m p0m vss 1f
Rp0m p0m vss 1g
Bp0s p0 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(p0m,vss)-0.5*v(vdd,vss))/50m))-v(p0,vss))*0.33m*0.5*(1-tanh((v(cks,vss)-0.5*v(vdd,vss))/50m))
Cp0s p0 vss 1f
Rp0s p0 vss 1g
Bp1m p1m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(p0,vss)-0.5*v(vdd,vss))/50m)))-v(p1m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cp1m p1m vss 1f
Rp1m p1m vss 1g
Bp1s p1 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(p1m,vss)-0.5*v(vdd,vss))/50m))-v(p1,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cp1s p1 vss 1f
Rp1s p1 vss 1g
Bp2m p2m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))-v(p2m,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cp2m p2m vss 1f
Rp2m p2m vss 1g
Bp2s p2 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(p2m,vss)-0.5*v(vdd,vss))/50m))-v(p2,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cp2s p2 vss 1f
Rp2s p2 vss 1g

* load the word on the rising edge after the word clock falls
Bw0m w0m vss i = -(v(vdd,vss)*((1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(r0,vss)-0.5*v(vdd,vss))/50m))+(1-(1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(w0,vss)-0.5*v(vdd,vss))/50m)))-v(w0m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw0m w0m vss 1f
Rw0m w0m vss 1g
Bw0s w0 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(w0m,vss)-0.5*v(vdd,vss))/50m))-v(w0,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw0s w0 vss 1f
Rw0s w0 vss 1g
Bw1m w1m vss i = -(v(vdd,vss)*((1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(r1,vss)-0.5*v(vdd,vss))/50m))+(1-(1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(w1,vss)-0.5*v(vdd,vss))/50m)))-v(w1m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw1m w1m vss 1f
Rw1m w1m vss 1g
Bw1s w1 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(w1m,vss)-0.5*v(vdd,vss))/50m))-v(w1,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw1s w1 vss 1f
Rw1s w1 vss 1g
Bw2m w2m vss i = -(v(vdd,vss)*((1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(r2,vss)-0.5*v(vdd,vss))/50m))+(1-(1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(w2,vss)-0.5*v(vdd,vss))/50m)))-v(w2m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw2m w2m vss 1f
Rw2m w2m vss 1g
Bw2s w2 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(w2m,vss)-0.5*v(vdd,vss))/50m))-v(w2,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw2s w2 vss 1f
Rw2s w2 vss 1g
Bw3m w3m vss i = -(v(vdd,vss)*((1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(r3,vss)-0.5*v(vdd,vss))/50m))+(1-(1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(w3,vss)-0.5*v(vdd,vss))/50m)))-v(w3m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw3m w3m vss 1f
Rw3m w3m vss 1g
Bw3s w3 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(w3m,vss)-0.5*v(vdd,vss))/50m))-v(w3,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw3s w3 vss 1f
Rw3s w3 vss 1g
Bw4m w4m vss i = -(v(vdd,vss)*((1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(r4,vss)-0.5*v(vdd,vss))/50m))+(1-(1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(w4,vss)-0.5*v(vdd,vss))/50m)))-v(w4m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw4m w4m vss 1f
Rw4m w4m vss 1g
Bw4s w4 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(w4m,vss)-0.5*v(vdd,vss))/50m))-v(w4,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw4s w4 vss 1f
Rw4s w4 vss 1g
Bw5m w5m vss i = -(v(vdd,vss)*((1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(r5,vss)-0.5*v(vdd,vss))/50m))+(1-(1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(w5,vss)-0.5*v(vdd,vss))/50m)))-v(w5m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw5m w5m vss 1f
Rw5m w5m vss 1g
Bw5s w5 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(w5m,vss)-0.5*v(vdd,vss))/50m))-v(w5,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw5s w5 vss 1f
Rw5s w5 vss 1g
Bw6m w6m vss i = -(v(vdd,vss)*((1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(r6,vss)-0.5*v(vdd,vss))/50m))+(1-(1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(w6,vss)-0.5*v(vdd,vss))/50m)))-v(w6m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw6m w6m vss 1f
Rw6m w6m vss 1g
Bw6s w6 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(w6m,vss)-0.5*v(vdd,vss))/50m))-v(w6,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw6s w6 vss 1f
Rw6s w6 vss 1g
Bw7m w7m vss i = -(v(vdd,vss)*((1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(r7,vss)-0.5*v(vdd,vss))/50m))+(1-(1-0.5*(1+tanh((v(p1,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(p2,vss)-0.5*v(vdd,vss))/50m)))*0.5*(1+tanh((v(w7,vss)-0.5*v(vdd,vss))/50m)))-v(w7m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw7m w7m vss 1f
Rw7m w7m vss 1g
Bw7s w7 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(w7m,vss)-0.5*v(vdd,vss))/50m))-v(w7,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cw7s w7 vss 1f
Rw7s w7 vss 1g

* outputs
Bq0 q0i vss v = v(vdd,vss)*0.5*(1+tanh((v(w0,vss)-0.5*v(vdd,vss))/50m))
Rq0 q0i q0 2k
Bq1 q1i vss v = v(vdd,vss)*0.5*(1+tanh((v(w1,vss)-0.5*v(vdd,vss))/50m))
Rq1 q1i q1 2k
Bq2 q2i vss v = v(vdd,vss)*0.5*(1+tanh((v(w2,vss)-0.5*v(vdd,vss))/50m))
Rq2 q2i q2 2k
Bq3 q3i vss v = v(vdd,vss)*0.5*(1+tanh((v(w3,vss)-0.5*v(vdd,vss))/50m))
Rq3 q3i q3 2k
Bq4 q4i vss v = v(vdd,vss)*0.5*(1+tanh((v(w4,vss)-0.5*v(vdd,vss))/50m))
Rq4 q4i q4 2k
Bq5 q5i vss v = v(vdd,vss)*0.5*(1+tanh((v(w5,vss)-0.5*v(vdd,vss))/50m))
Rq5 q5i q5 2k
Bq6 q6i vss v = v(vdd,vss)*0.5*(1+tanh((v(w6,vss)-0.5*v(vdd,vss))/50m))
Rq6 q6i q6 2k
Bq7 q7i vss v = v(vdd,vss)*0.5*(1+tanh((v(w7,vss)-0.5*v(vdd,vss))/50m))
Rq7 q7i q7 2k

* input loads
Cd d vss 0.5f
Cck ck vss 2f
Cck8 ck8 vss 0.5f
.ends demux8
