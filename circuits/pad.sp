* pad
.subckt pad pad
Cpad pad 0 '200f*cscale'
.ends pad
