* tt
.temp 25
.param vdd=0.7
.param rscale=1 cscale=1
.param wirescale=2.0
