* vref_dac
.subckt vref_dac code0 code1 code2 code3 code4 code5 vref vddq vss
.ends vref_dac
