* predriver, behavioural
.subckt predriver dmain dpost en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 post0 post1 post2 post3 post4 post5 post6 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss

* input loads of the transistor predriver
Cmain dmain vss '0.23f*cscale'
Cpost dpost vss '0.23f*cscale'

* leg 0
Bpost_level0 post_level0 vss V='0.5*(1+tanh((v(post0,vss)-0.5*v(vdd,vss))/0.02))'
Rpost_level0 post_level0 vss 1g
Bgn0 gn_drive0 vss V='v(vdd,vss)*0.5*(1+tanh((v(en_pd0,vss)-0.5*v(vdd,vss))/0.02))*(1-(v(post_level0,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level0,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Bgp0 gp_drive0 vss V='v(vdd,vss)*(1-0.5*(1+tanh((v(en_pu0,vss)-0.5*v(vdd,vss))/0.02))*(v(post_level0,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level0,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Rgn0 gn_drive0 gn0 400
Rgp0 gp_drive0 gp0 400

* leg 1
Bpost_level1 post_level1 vss V='0.5*(1+tanh((v(post1,vss)-0.5*v(vdd,vss))/0.02))'
Rpost_level1 post_level1 vss 1g
Bgn1 gn_drive1 vss V='v(vdd,vss)*0.5*(1+tanh((v(en_pd1,vss)-0.5*v(vdd,vss))/0.02))*(1-(v(post_level1,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level1,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Bgp1 gp_drive1 vss V='v(vdd,vss)*(1-0.5*(1+tanh((v(en_pu1,vss)-0.5*v(vdd,vss))/0.02))*(v(post_level1,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level1,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Rgn1 gn_drive1 gn1 400
Rgp1 gp_drive1 gp1 400

* leg 2
Bpost_level2 post_level2 vss V='0.5*(1+tanh((v(post2,vss)-0.5*v(vdd,vss))/0.02))'
Rpost_level2 post_level2 vss 1g
Bgn2 gn_drive2 vss V='v(vdd,vss)*0.5*(1+tanh((v(en_pd2,vss)-0.5*v(vdd,vss))/0.02))*(1-(v(post_level2,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level2,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Bgp2 gp_drive2 vss V='v(vdd,vss)*(1-0.5*(1+tanh((v(en_pu2,vss)-0.5*v(vdd,vss))/0.02))*(v(post_level2,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level2,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Rgn2 gn_drive2 gn2 400
Rgp2 gp_drive2 gp2 400

* leg 3
Bpost_level3 post_level3 vss V='0.5*(1+tanh((v(post3,vss)-0.5*v(vdd,vss))/0.02))'
Rpost_level3 post_level3 vss 1g
Bgn3 gn_drive3 vss V='v(vdd,vss)*0.5*(1+tanh((v(en_pd3,vss)-0.5*v(vdd,vss))/0.02))*(1-(v(post_level3,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level3,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Bgp3 gp_drive3 vss V='v(vdd,vss)*(1-0.5*(1+tanh((v(en_pu3,vss)-0.5*v(vdd,vss))/0.02))*(v(post_level3,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level3,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Rgn3 gn_drive3 gn3 400
Rgp3 gp_drive3 gp3 400

* leg 4
Bpost_level4 post_level4 vss V='0.5*(1+tanh((v(post4,vss)-0.5*v(vdd,vss))/0.02))'
Rpost_level4 post_level4 vss 1g
Bgn4 gn_drive4 vss V='v(vdd,vss)*0.5*(1+tanh((v(en_pd4,vss)-0.5*v(vdd,vss))/0.02))*(1-(v(post_level4,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level4,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Bgp4 gp_drive4 vss V='v(vdd,vss)*(1-0.5*(1+tanh((v(en_pu4,vss)-0.5*v(vdd,vss))/0.02))*(v(post_level4,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level4,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Rgn4 gn_drive4 gn4 400
Rgp4 gp_drive4 gp4 400

* leg 5
Bpost_level5 post_level5 vss V='0.5*(1+tanh((v(post5,vss)-0.5*v(vdd,vss))/0.02))'
Rpost_level5 post_level5 vss 1g
Bgn5 gn_drive5 vss V='v(vdd,vss)*0.5*(1+tanh((v(en_pd5,vss)-0.5*v(vdd,vss))/0.02))*(1-(v(post_level5,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level5,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Bgp5 gp_drive5 vss V='v(vdd,vss)*(1-0.5*(1+tanh((v(en_pu5,vss)-0.5*v(vdd,vss))/0.02))*(v(post_level5,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level5,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Rgn5 gn_drive5 gn5 400
Rgp5 gp_drive5 gp5 400

* leg 6
Bpost_level6 post_level6 vss V='0.5*(1+tanh((v(post6,vss)-0.5*v(vdd,vss))/0.02))'
Rpost_level6 post_level6 vss 1g
Bgn6 gn_drive6 vss V='v(vdd,vss)*0.5*(1+tanh((v(en_pd6,vss)-0.5*v(vdd,vss))/0.02))*(1-(v(post_level6,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level6,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Bgp6 gp_drive6 vss V='v(vdd,vss)*(1-0.5*(1+tanh((v(en_pu6,vss)-0.5*v(vdd,vss))/0.02))*(v(post_level6,vss)*(1-0.5*(1+tanh((v(previous,vss)-0.5)/0.02))) + (1-v(post_level6,vss))*0.5*(1+tanh((v(main,vss)-0.5)/0.02))))'
Rgn6 gn_drive6 gn6 400
Rgp6 gp_drive6 gp6 400

* delayed logic levels of the inputs
* The RC delays stand for the 45 ps of the transistor predriver and are not meant to match its edges.
Bmain main_raw vss V='0.5*(1+tanh((v(dmain,vss)-0.5*v(vdd,vss))/0.02))'
Rmain_delay main_raw main 1k
Cmain_delay main vss 85f
Bprevious previous_raw vss V='0.5*(1+tanh((v(dpost,vss)-0.5*v(vdd,vss))/0.02))'
Rprevious_delay previous_raw previous 1k
Cprevious_delay previous vss 85f
.ends predriver
