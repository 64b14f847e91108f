characterisation: reference DAC level against code
.include header.spice
.include cells.spice

* supply
Vvddq vddq 0 {vdd}

* code register stepped in Gray order with smooth edges
* Each bit is a square wave in the swept number with tanh edges at the half-integers,
* so that every operating point starts from its neighbour's solution. At the
* integers the bits sit within a microvolt of the rails.
Vstep step 0 0
.param sharp=400
Bc0 c0 0 V='vdd*(0.5+0.5*tanh(sharp*cos(2*pi*(v(step)-1.5)/4)))'
Bc1 c1 0 V='vdd*(0.5+0.5*tanh(sharp*cos(2*pi*(v(step)-3.5)/8)))'
Bc2 c2 0 V='vdd*(0.5+0.5*tanh(sharp*cos(2*pi*(v(step)-7.5)/16)))'
Bc3 c3 0 V='vdd*(0.5+0.5*tanh(sharp*cos(2*pi*(v(step)-15.5)/32)))'
Bc4 c4 0 V='vdd*(0.5+0.5*tanh(sharp*cos(2*pi*(v(step)-31.5)/64)))'
Bc5 c5 0 V='vdd*(0.5+0.5*tanh(sharp*cos(2*pi*(v(step)-63.5)/128)))'
Bcode code 0 V='(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/vdd'

Xdac c0 c1 c2 c3 c4 c5 vref vddq 0 vref_dac

.control
dc vstep 0 63 0.05
set wr_singlescale
set wr_vecnames
wrdata vref.txt v(code) v(vref)
rusage time
echo "fig vref_done = 1"
.endc
.end
