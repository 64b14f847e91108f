* dqs_rx behavioural
.subckt dqs_rx dqs dqsb en strobe vdd vss

* compare with enable
Bcompare raw vss v = v(vdd,vss)*0.5*(1+tanh((v(dqs)-v(dqsb))/20m))*0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/20m))
Rdelay raw slow 1k
Cdelay slow vss 15f

* square up and drive the strobe wire
Bdrive drive vss v = v(vdd,vss)*0.5*(1+tanh((v(slow,vss)-0.5*v(vdd,vss))/30m))
Rdrive drive strobe 150
.ends dqs_rx
