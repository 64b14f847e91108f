* delay_line
.subckt delay_line in code0 code1 code2 code3 code4 code5 code6 out outb vdd vss
.ends delay_line
