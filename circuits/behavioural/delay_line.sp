* delay_line behavioural
.subckt delay_line in code0 code1 code2 code3 code4 code5 code6 out outb vdd vss
.param stages=12 base=164p unit=1.95p

* code as a number
Bcode code vss v = u(v(code0,vss)-0.5*v(vdd,vss)) + 2*u(v(code1,vss)-0.5*v(vdd,vss))
+ + 4*u(v(code2,vss)-0.5*v(vdd,vss)) + 8*u(v(code3,vss)-0.5*v(vdd,vss))
+ + 16*u(v(code4,vss)-0.5*v(vdd,vss)) + 32*u(v(code5,vss)-0.5*v(vdd,vss))
+ + 64*u(v(code6,vss)-0.5*v(vdd,vss))

* twelve squared-up RC stages, each with an equal share of the delay
Bs1 s1 vss i = -(v(in,vss)-v(s1,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs1 s1 vss 1f
Bg1 g1 vss v = v(vdd,vss)*0.5*(1+tanh((v(s1,vss)-0.5*v(vdd,vss))/20m))
Bs2 s2 vss i = -(v(g1,vss)-v(s2,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs2 s2 vss 1f
Bg2 g2 vss v = v(vdd,vss)*0.5*(1+tanh((v(s2,vss)-0.5*v(vdd,vss))/20m))
Bs3 s3 vss i = -(v(g2,vss)-v(s3,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs3 s3 vss 1f
Bg3 g3 vss v = v(vdd,vss)*0.5*(1+tanh((v(s3,vss)-0.5*v(vdd,vss))/20m))
Bs4 s4 vss i = -(v(g3,vss)-v(s4,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs4 s4 vss 1f
Bg4 g4 vss v = v(vdd,vss)*0.5*(1+tanh((v(s4,vss)-0.5*v(vdd,vss))/20m))
Bs5 s5 vss i = -(v(g4,vss)-v(s5,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs5 s5 vss 1f
Bg5 g5 vss v = v(vdd,vss)*0.5*(1+tanh((v(s5,vss)-0.5*v(vdd,vss))/20m))
Bs6 s6 vss i = -(v(g5,vss)-v(s6,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs6 s6 vss 1f
Bg6 g6 vss v = v(vdd,vss)*0.5*(1+tanh((v(s6,vss)-0.5*v(vdd,vss))/20m))
Bs7 s7 vss i = -(v(g6,vss)-v(s7,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs7 s7 vss 1f
Bg7 g7 vss v = v(vdd,vss)*0.5*(1+tanh((v(s7,vss)-0.5*v(vdd,vss))/20m))
Bs8 s8 vss i = -(v(g7,vss)-v(s8,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs8 s8 vss 1f
Bg8 g8 vss v = v(vdd,vss)*0.5*(1+tanh((v(s8,vss)-0.5*v(vdd,vss))/20m))
Bs9 s9 vss i = -(v(g8,vss)-v(s9,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs9 s9 vss 1f
Bg9 g9 vss v = v(vdd,vss)*0.5*(1+tanh((v(s9,vss)-0.5*v(vdd,vss))/20m))
Bs10 s10 vss i = -(v(g9,vss)-v(s10,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs10 s10 vss 1f
Bg10 g10 vss v = v(vdd,vss)*0.5*(1+tanh((v(s10,vss)-0.5*v(vdd,vss))/20m))
Bs11 s11 vss i = -(v(g10,vss)-v(s11,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs11 s11 vss 1f
Bg11 g11 vss v = v(vdd,vss)*0.5*(1+tanh((v(s11,vss)-0.5*v(vdd,vss))/20m))
Bs12 s12 vss i = -(v(g11,vss)-v(s12,vss))*1f/((base+unit*v(code))/0.69/stages)
Cs12 s12 vss 1f

* true and complement outputs
Bout outi vss v = v(vdd,vss)*0.5*(1+tanh((v(s12,vss)-0.5*v(vdd,vss))/20m))
Boutb outbi vss v = v(vdd,vss)*0.5*(1-tanh((v(s12,vss)-0.5*v(vdd,vss))/20m))
Rout outi out 200
Routb outbi outb 200

* input load of one inverter
Cin in vss 0.4f
.ends delay_line
