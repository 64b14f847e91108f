* div8 behavioural
.subckt div8 ck en ck8 ck8e vdd vss

* two-flop enable synchroniser
Bsync1m sync1m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/50m)))-v(sync1m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Csync1m sync1m vss 1f
Rsync1m sync1m vss 1g
Bsync1s sync1 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(sync1m,vss)-0.5*v(vdd,vss))/50m))-v(sync1,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Csync1s sync1 vss 1f
Rsync1s sync1 vss 1g
Bsync2m sync2m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(sync1,vss)-0.5*v(vdd,vss))/50m)))-v(sync2m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Csync2m sync2m vss 1f
Rsync2m sync2m vss 1g
Bsync2s sync2 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(sync2m,vss)-0.5*v(vdd,vss))/50m))-v(sync2,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Csync2s sync2 vss 1f
Rsync2s sync2 vss 1g

* Johnson counter, cleared while the enable is low
Bj0m j0m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(sync2,vss)-0.5*v(vdd,vss))/50m))*(1-0.5*(1+tanh((v(j3,vss)-0.5*v(vdd,vss))/50m))))-v(j0m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cj0m j0m vss 1f
Rj0m j0m vss 1g
Bj0s j0 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(j0m,vss)-0.5*v(vdd,vss))/50m))-v(j0,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cj0s j0 vss 1f
Rj0s j0 vss 1g
Bj1m j1m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(sync2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(j0,vss)-0.5*v(vdd,vss))/50m)))-v(j1m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cj1m j1m vss 1f
Rj1m j1m vss 1g
Bj1s j1 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(j1m,vss)-0.5*v(vdd,vss))/50m))-v(j1,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cj1s j1 vss 1f
Rj1s j1 vss 1g
Bj2m j2m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(sync2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(j1,vss)-0.5*v(vdd,vss))/50m)))-v(j2m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cj2m j2m vss 1f
Rj2m j2m vss 1g
Bj2s j2 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(j2m,vss)-0.5*v(vdd,vss))/50m))-v(j2,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cj2s j2 vss 1f
Rj2s j2 vss 1g
Bj3m j3m vss i = -(v(vdd,vss)*(0.5*(1+tanh((v(sync2,vss)-0.5*v(vdd,vss))/50m))*0.5*(1+tanh((v(j2,vss)-0.5*v(vdd,vss))/50m)))-v(j3m,vss))*0.33m*0.5*(1-tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cj3m j3m vss 1f
Rj3m j3m vss 1g
Bj3s j3 vss i = -(v(vdd,vss)*0.5*(1+tanh((v(j3m,vss)-0.5*v(vdd,vss))/50m))-v(j3,vss))*0.33m*0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/50m))
Cj3s j3 vss 1f
Rj3s j3 vss 1g

* output buffer
Bck8 ck8i vss v = v(vdd,vss)*0.5*(1+tanh((v(j0,vss)-0.5*v(vdd,vss))/50m))
Rck8 ck8i ck8 1k
Cck8 ck8 vss 20f

* early copy for demux8, the value j0 takes on the next rising edge
Bck8e ck8ei vss v = v(vdd,vss)*(1-0.5*(1+tanh((v(j3,vss)-0.5*v(vdd,vss))/50m)))
Rck8e ck8ei ck8e 1k
Cck8e ck8e vss 5f
.ends div8
