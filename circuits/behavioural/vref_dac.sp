* vref_dac, behavioural
.subckt vref_dac code0 code1 code2 code3 code4 code5 vref vddq vss

* tap voltage, 0.50 to 0.90 VDDQ in 63 steps
Bcode code vss V = (v(code0,vss) > 0.5*v(vddq,vss) ? 1 : 0) + (v(code1,vss) > 0.5*v(vddq,vss) ? 2 : 0)
+ + (v(code2,vss) > 0.5*v(vddq,vss) ? 4 : 0) + (v(code3,vss) > 0.5*v(vddq,vss) ? 8 : 0)
+ + (v(code4,vss) > 0.5*v(vddq,vss) ? 16 : 0) + (v(code5,vss) > 0.5*v(vddq,vss) ? 32 : 0)
Btap tap vss V = v(vddq,vss)*(0.5 + 0.4*v(code)/63)

* ladder and switch tree resistance, decoupling capacitor
Rout tap vref '30k*rscale'
Cdec vref vss '2p*cscale'

* ladder current, 44 uA at 0.7 V
Rload vddq vss '15.75k*rscale'
.ends vref_dac
