* swpair, extracted by Magic
.subckt swpair inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd vss
X0 gaten vdd dnn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u pre_layout=0
X1 cbtopp gatep vdd cbtopp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u
+ pd=4.68u pre_layout=0
X2 topn botn cap_cmim w=31.6u l=31.6u
X3 inn gaten botn vss sg13_lv_nmos w=16u l=0.13u ng=8
+ as=3.06p ad=2.72p ps=24.4u pd=21.76u pre_layout=0
X4 gatep serp cbtopp cbtopp sg13_lv_pmos w=4u l=0.13u ng=2 as=0.96p ad=1.36p ps=6.96u pd=8.68u pre_layout=0
X5 cbtopn cbbotn cap_cmim w=31.6u l=31.6u
X6 gatep vdd dnp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u pre_layout=0
X7 botp gatep inp vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=2.72p ps=24.4u pd=21.76u pre_layout=0
X8 cbtopn gaten vdd cbtopn sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u pre_layout=0
X9 botp vss inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u pre_layout=0
X10 cbtopp cbbotp cap_cmim w=31.6u l=31.6u
X11 gaten sern cbtopn cbtopn sg13_lv_pmos w=4u l=0.13u ng=2 as=0.96p ad=1.36p ps=6.96u pd=8.68u pre_layout=0
X12 topp botp cap_cmim w=31.6u l=31.6u
Cw0 gatep vss 4.12f
Cw1 gaten vss 4.09f
Cw2 botp gatep 1.35f
Cw3 botn gaten 1.33f
C4 cbtopp vdd 0.82f
.ends swpair
