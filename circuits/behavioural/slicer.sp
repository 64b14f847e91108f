* slicer, behavioural
.subckt slicer inp inm ck trim0 trim1 trim2 trim3 trim4 trim5 cal q qb vdd vss

* input load of the transistor slicer
Cin_p inp vss '0.35f*cscale'
Cin_m inm vss '0.56f*cscale'

* trip point of the transistor slicer at tt, compressed at large codes, trim5 high for minus
Bmag mag vss V = 'u(v(trim0,vss) - 0.5*v(vdd,vss)) + 2*u(v(trim1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(trim2,vss) - 0.5*v(vdd,vss)) + 8*u(v(trim3,vss) - 0.5*v(vdd,vss))
+ + 16*u(v(trim4,vss) - 0.5*v(vdd,vss))'
Btrip trip vss V = '-2m + (150m - 265m*u(v(trim5,vss) - 0.5*v(vdd,vss)))*tanh(v(mag)/20)'

* input difference, zero while cal is high
Bdiff diff vss V = 'v(inp,inm)*0.5*(1 - tanh((v(cal,vss) - 0.5*v(vdd,vss))/20m)) - v(trip)'

* sampling window of about 10 ps after the rising clock edge, smooth for the solver
Bck ckf vss V = '0.5*(1 + tanh((v(ck,vss) - 0.5*v(vdd,vss))/30m))'
Rckd ckf ckd 10k
Cckd ckd vss 1.5f
Bwindow window vss V = 'v(ckf)*0.5*(1 - tanh((v(ckd) - 0.5)/0.05))'

* decision held on a capacitor between windows
Bsample vss state I = 'v(window)*(0.5*(1 + tanh(v(diff)/20u)) - v(state))*10m'
Cstate state vss 10f
Rstate state vss 1g

* outputs about 35 ps after the clock
Bq qr vss V = 'v(vdd,vss)*0.5*(1 + tanh((v(state) - 0.5)/0.05))'
Bqb qbr vss V = 'v(vdd,vss)*0.5*(1 - tanh((v(state) - 0.5)/0.05))'
Rq qr q 6k
Rqb qbr qb 6k
Cq q vss 8f
Cqb qb vss 8f
.ends slicer
