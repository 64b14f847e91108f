# Model and training notes

The model of the slice and the logic bench around it are described in `doc/model.rst`. This note keeps the failures met while training was brought up on it, each with its cause and fix.

## Training failed at ss

Cold training on `model/params/ss.txt` found no error-free run on any bit, and the model's own check of the words handed to the logic found 31344 errors in 65168 bits, while the model's eye at the pad was open (160 mV, 0.81 UI from `fundq.model.replay`). Training passed at tt.

The characterisation had written `demux8_margin_ps` as the distance between the ck8 edge and the strobe's falling edge at the pins, 2.8 ps at ss, and the model's demux8 compared ck8 with the strobe's falling edge directly. At ss ck8 rises 80 ps after the strobe while the delay line's output is high for 79 to 81 ps, so the model's even word loaded one clock late and the even and odd words parted. The transistor demux8 samples ck8 through its own clock buffer and keeps its words together down to a strobe high time of about 60 ps at ss, so the circuit had the margin that the figure denied.

The characterisation now shortens the strobe's high time in the div8 and demux8 testbench until the even word loads late, and writes that edge's distance from half a strobe period as `demux8_margin_ps` (42.75 ps at tt, 23.25 ps at ss, 45.75 ps at ff). The model gives demux8 its own copy of ck8 at that edge. Training then passed at tt, ss and ff with no PRBS errors on the model.

## Calibrated impedance 20 % off at ss and ff

The first characterisation wrote the ZQ reference as 240 Ω times rscale, and drove the pulse responses through 40 Ω and 60 Ω times rscale. The blocks bench at ss then calibrated the legs to 288 Ω and measured 44.3 to 51.6 Ω of pull-down and 67.2 to 77.7 Ω of termination. The reference is the bench's own precision resistor on the ZQ pad and not a passive of the slice, and after calibration the driver and termination sit at 40 Ω and 60 Ω at every corner. The reference is now 240 Ω at every corner, the leg flatness is taken at the code nearest 240 Ω, and the pulse bench's calibrated driver and termination are 40 Ω and 60 Ω.
