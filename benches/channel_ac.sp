* channel s-parameters
.include header.spice
.include cells.spice
.include channel/channel.sp

* 50 ohm reference at every port
.subckt channel_terminated s_dq0_n s_dq1_n s_dq2_n s_dqs_n s_dqsb_n s_dq0_f s_dq1_f s_dq2_f s_dqs_f s_dqsb_f
+ dq0_n dq1_n dq2_n dqs_n dqsb_n dq0_f dq1_f dq2_f dqs_f dqsb_f
R_dq0_n s_dq0_n dq0_n 50
R_dq1_n s_dq1_n dq1_n 50
R_dq2_n s_dq2_n dq2_n 50
R_dqs_n s_dqs_n dqs_n 50
R_dqsb_n s_dqsb_n dqsb_n 50
R_dq0_f s_dq0_f dq0_f 50
R_dq1_f s_dq1_f dq1_f 50
R_dq2_f s_dq2_f dq2_f 50
R_dqs_f s_dqs_f dqs_f 50
R_dqsb_f s_dqsb_f dqsb_f 50
Xline dq0_n dq1_n dq2_n dqs_n dqsb_n dq0_f dq1_f dq2_f dqs_f dqsb_f channel
.ends channel_terminated

* one copy of the channel for each driven port
Vdrive drive 0 dc 0 ac 1
Xdq0_n drive 0 0 0 0 0 0 0 0 0
+ dq0_n_at_dq0_n dq0_n_at_dq1_n dq0_n_at_dq2_n dq0_n_at_dqs_n dq0_n_at_dqsb_n dq0_n_at_dq0_f dq0_n_at_dq1_f dq0_n_at_dq2_f dq0_n_at_dqs_f dq0_n_at_dqsb_f channel_terminated
Xdq1_n 0 drive 0 0 0 0 0 0 0 0
+ dq1_n_at_dq0_n dq1_n_at_dq1_n dq1_n_at_dq2_n dq1_n_at_dqs_n dq1_n_at_dqsb_n dq1_n_at_dq0_f dq1_n_at_dq1_f dq1_n_at_dq2_f dq1_n_at_dqs_f dq1_n_at_dqsb_f channel_terminated
Xdq2_n 0 0 drive 0 0 0 0 0 0 0
+ dq2_n_at_dq0_n dq2_n_at_dq1_n dq2_n_at_dq2_n dq2_n_at_dqs_n dq2_n_at_dqsb_n dq2_n_at_dq0_f dq2_n_at_dq1_f dq2_n_at_dq2_f dq2_n_at_dqs_f dq2_n_at_dqsb_f channel_terminated
Xdqs_n 0 0 0 drive 0 0 0 0 0 0
+ dqs_n_at_dq0_n dqs_n_at_dq1_n dqs_n_at_dq2_n dqs_n_at_dqs_n dqs_n_at_dqsb_n dqs_n_at_dq0_f dqs_n_at_dq1_f dqs_n_at_dq2_f dqs_n_at_dqs_f dqs_n_at_dqsb_f channel_terminated
Xdqsb_n 0 0 0 0 drive 0 0 0 0 0
+ dqsb_n_at_dq0_n dqsb_n_at_dq1_n dqsb_n_at_dq2_n dqsb_n_at_dqs_n dqsb_n_at_dqsb_n dqsb_n_at_dq0_f dqsb_n_at_dq1_f dqsb_n_at_dq2_f dqsb_n_at_dqs_f dqsb_n_at_dqsb_f channel_terminated
Xdq0_f 0 0 0 0 0 drive 0 0 0 0
+ dq0_f_at_dq0_n dq0_f_at_dq1_n dq0_f_at_dq2_n dq0_f_at_dqs_n dq0_f_at_dqsb_n dq0_f_at_dq0_f dq0_f_at_dq1_f dq0_f_at_dq2_f dq0_f_at_dqs_f dq0_f_at_dqsb_f channel_terminated
Xdq1_f 0 0 0 0 0 0 drive 0 0 0
+ dq1_f_at_dq0_n dq1_f_at_dq1_n dq1_f_at_dq2_n dq1_f_at_dqs_n dq1_f_at_dqsb_n dq1_f_at_dq0_f dq1_f_at_dq1_f dq1_f_at_dq2_f dq1_f_at_dqs_f dq1_f_at_dqsb_f channel_terminated
Xdq2_f 0 0 0 0 0 0 0 drive 0 0
+ dq2_f_at_dq0_n dq2_f_at_dq1_n dq2_f_at_dq2_n dq2_f_at_dqs_n dq2_f_at_dqsb_n dq2_f_at_dq0_f dq2_f_at_dq1_f dq2_f_at_dq2_f dq2_f_at_dqs_f dq2_f_at_dqsb_f channel_terminated
Xdqs_f 0 0 0 0 0 0 0 0 drive 0
+ dqs_f_at_dq0_n dqs_f_at_dq1_n dqs_f_at_dq2_n dqs_f_at_dqs_n dqs_f_at_dqsb_n dqs_f_at_dq0_f dqs_f_at_dq1_f dqs_f_at_dq2_f dqs_f_at_dqs_f dqs_f_at_dqsb_f channel_terminated
Xdqsb_f 0 0 0 0 0 0 0 0 0 drive
+ dqsb_f_at_dq0_n dqsb_f_at_dq1_n dqsb_f_at_dq2_n dqsb_f_at_dqs_n dqsb_f_at_dqsb_n dqsb_f_at_dq0_f dqsb_f_at_dq1_f dqsb_f_at_dq2_f dqsb_f_at_dqs_f dqsb_f_at_dqsb_f channel_terminated

.control
set wr_singlescale
set wr_vecnames
* 20 MHz steps put 6 GHz on a sweep point and give the budget script a 50 ns FFT period
ac lin 1500 20meg 30g

* write every port voltage for each driven port
wrdata channel_ac.txt v(dq0_n_at_dq0_n) v(dq0_n_at_dq1_n) v(dq0_n_at_dq2_n) v(dq0_n_at_dqs_n) v(dq0_n_at_dqsb_n) v(dq0_n_at_dq0_f) v(dq0_n_at_dq1_f) v(dq0_n_at_dq2_f) v(dq0_n_at_dqs_f) v(dq0_n_at_dqsb_f) v(dq1_n_at_dq0_n) v(dq1_n_at_dq1_n) v(dq1_n_at_dq2_n) v(dq1_n_at_dqs_n) v(dq1_n_at_dqsb_n) v(dq1_n_at_dq0_f) v(dq1_n_at_dq1_f) v(dq1_n_at_dq2_f) v(dq1_n_at_dqs_f) v(dq1_n_at_dqsb_f) v(dq2_n_at_dq0_n) v(dq2_n_at_dq1_n) v(dq2_n_at_dq2_n) v(dq2_n_at_dqs_n) v(dq2_n_at_dqsb_n) v(dq2_n_at_dq0_f) v(dq2_n_at_dq1_f) v(dq2_n_at_dq2_f) v(dq2_n_at_dqs_f) v(dq2_n_at_dqsb_f) v(dqs_n_at_dq0_n) v(dqs_n_at_dq1_n) v(dqs_n_at_dq2_n) v(dqs_n_at_dqs_n) v(dqs_n_at_dqsb_n) v(dqs_n_at_dq0_f) v(dqs_n_at_dq1_f) v(dqs_n_at_dq2_f) v(dqs_n_at_dqs_f) v(dqs_n_at_dqsb_f) v(dqsb_n_at_dq0_n) v(dqsb_n_at_dq1_n) v(dqsb_n_at_dq2_n) v(dqsb_n_at_dqs_n) v(dqsb_n_at_dqsb_n) v(dqsb_n_at_dq0_f) v(dqsb_n_at_dq1_f) v(dqsb_n_at_dq2_f) v(dqsb_n_at_dqs_f) v(dqsb_n_at_dqsb_f) v(dq0_f_at_dq0_n) v(dq0_f_at_dq1_n) v(dq0_f_at_dq2_n) v(dq0_f_at_dqs_n) v(dq0_f_at_dqsb_n) v(dq0_f_at_dq0_f) v(dq0_f_at_dq1_f) v(dq0_f_at_dq2_f) v(dq0_f_at_dqs_f) v(dq0_f_at_dqsb_f) v(dq1_f_at_dq0_n) v(dq1_f_at_dq1_n) v(dq1_f_at_dq2_n) v(dq1_f_at_dqs_n) v(dq1_f_at_dqsb_n) v(dq1_f_at_dq0_f) v(dq1_f_at_dq1_f) v(dq1_f_at_dq2_f) v(dq1_f_at_dqs_f) v(dq1_f_at_dqsb_f) v(dq2_f_at_dq0_n) v(dq2_f_at_dq1_n) v(dq2_f_at_dq2_n) v(dq2_f_at_dqs_n) v(dq2_f_at_dqsb_n) v(dq2_f_at_dq0_f) v(dq2_f_at_dq1_f) v(dq2_f_at_dq2_f) v(dq2_f_at_dqs_f) v(dq2_f_at_dqsb_f) v(dqs_f_at_dq0_n) v(dqs_f_at_dq1_n) v(dqs_f_at_dq2_n) v(dqs_f_at_dqs_n) v(dqs_f_at_dqsb_n) v(dqs_f_at_dq0_f) v(dqs_f_at_dq1_f) v(dqs_f_at_dq2_f) v(dqs_f_at_dqs_f) v(dqs_f_at_dqsb_f) v(dqsb_f_at_dq0_n) v(dqsb_f_at_dq1_n) v(dqsb_f_at_dq2_n) v(dqsb_f_at_dqs_n) v(dqsb_f_at_dqsb_n) v(dqsb_f_at_dq0_f) v(dqsb_f_at_dq1_f) v(dqsb_f_at_dq2_f) v(dqsb_f_at_dqs_f) v(dqsb_f_at_dqsb_f)

* cross-check at 6 GHz, S21 = 2 V with a 1 V source behind 50 ohm
let victim_db = 1e99
meas ac victim_db find vdb(dq1_n_at_dq1_f) at=6e9
let victim_s21_db = victim_db + 20*log10(2)
echo "fig ac_victim_6ghz_db = $&victim_s21_db"
let dq0_db = 1e99
meas ac dq0_db find vdb(dq0_n_at_dq1_f) at=6e9
let dq0_s21_db = dq0_db + 20*log10(2)
echo "fig ac_dq0_6ghz_db = $&dq0_s21_db"
let dq2_db = 1e99
meas ac dq2_db find vdb(dq2_n_at_dq1_f) at=6e9
let dq2_s21_db = dq2_db + 20*log10(2)
echo "fig ac_dq2_6ghz_db = $&dq2_s21_db"
.endc
.end
