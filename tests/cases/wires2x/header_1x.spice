* tt
.temp 25
.param vdd=0.7
.param wirescale=1
