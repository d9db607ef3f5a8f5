* replica write-completion column
.subckt replica_column RWL RBL RBLB RQ RQB RRST VDD VSS
* replica word line loaded like a data word line, by a column of twelve cells
Xl0 VDD VDD RWL VDD VSS bitcell
Xl1 VDD VDD RWL VDD VSS bitcell
Xl2 VDD VDD RWL VDD VSS bitcell
Xl3 VDD VDD RWL VDD VSS bitcell
Xl4 VDD VDD RWL VDD VSS bitcell
Xl5 VDD VDD RWL VDD VSS bitcell
Xl6 VDD VDD RWL VDD VSS bitcell
Xl7 VDD VDD RWL VDD VSS bitcell
Xl8 VDD VDD RWL VDD VSS bitcell
Xl9 VDD VDD RWL VDD VSS bitcell
Xl10 VDD VDD RWL VDD VSS bitcell
Xl11 VDD VDD RWL VDD VSS bitcell

* four cells at the far end with joined storage nodes, bitcell sizes
Mpg_t0 RBL RWL rq VSS sg13_lv_nmos w=0.20u l=0.13u
Mpg_b0 RBLB RWL RQB VSS sg13_lv_nmos w=0.20u l=0.13u
Mpd_t0 rq RQB VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpd_b0 RQB rq VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpu_t0 rq RQB VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Mpu_b0 RQB rq VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Mpg_t1 RBL RWL rq VSS sg13_lv_nmos w=0.20u l=0.13u
Mpg_b1 RBLB RWL RQB VSS sg13_lv_nmos w=0.20u l=0.13u
Mpd_t1 rq RQB VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpd_b1 RQB rq VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpu_t1 rq RQB VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Mpu_b1 RQB rq VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Mpg_t2 RBL RWL rq VSS sg13_lv_nmos w=0.20u l=0.13u
Mpg_b2 RBLB RWL RQB VSS sg13_lv_nmos w=0.20u l=0.13u
Mpd_t2 rq RQB VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpd_b2 RQB rq VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpu_t2 rq RQB VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Mpu_b2 RQB rq VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Mpg_t3 RBL RWL rq VSS sg13_lv_nmos w=0.20u l=0.13u
Mpg_b3 RBLB RWL RQB VSS sg13_lv_nmos w=0.20u l=0.13u
Mpd_t3 rq RQB VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpd_b3 RQB rq VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpu_t3 rq RQB VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Mpu_b3 RQB rq VDD VDD sg13_lv_pmos w=0.15u l=0.40u
* reset to RQB low while idle; off through the access, so it only adds its junction to RQB
Mrst RQB RRST VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* twelve cells held off, so the replica bitlines match a data column
Xo0 RBL RBLB VSS VDD VSS bitcell
Xo1 RBL RBLB VSS VDD VSS bitcell
Xo2 RBL RBLB VSS VDD VSS bitcell
Xo3 RBL RBLB VSS VDD VSS bitcell
Xo4 RBL RBLB VSS VDD VSS bitcell
Xo5 RBL RBLB VSS VDD VSS bitcell
Xo6 RBL RBLB VSS VDD VSS bitcell
Xo7 RBL RBLB VSS VDD VSS bitcell
Xo8 RBL RBLB VSS VDD VSS bitcell
Xo9 RBL RBLB VSS VDD VSS bitcell
Xo10 RBL RBLB VSS VDD VSS bitcell
Xo11 RBL RBLB VSS VDD VSS bitcell
.ends replica_column
