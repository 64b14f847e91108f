* predriver
.subckt predriver dmain dpost en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 post0 post1 post2 post3 post4 post5 post6 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss
.ends predriver
