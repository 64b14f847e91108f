* dqs_rx
.subckt dqs_rx dqs dqsb en strobe vdd vss
.ends dqs_rx
