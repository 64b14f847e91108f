pad capacitance
.include header.spice
.include cells.spice
Vp n 0 dc 0 ac 1
Xpad n pad
.control
ac lin 6 1e9 6e9
let cpad = imag(i(vp))/(2*pi*frequency)*1e15
let cpad6 = abs(cpad[5])
echo "fig pad_ff = $&cpad6"
.endc
.end
