.subckt swpair inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd vss

* drawn cell: its wire loads come from the extraction, so none are placed here

* p side switch
xmsp botp gatep inp vss sg13_lv_nmos w=16u l=0.13u ng=8 $ ron under 150 ohm at ss_cold with body effect
xmcp cbtopp gatep vdd cbtopp sg13_lv_pmos w=2u l=0.13u ng=1 $ recharges cb within hold
xmrp gatep serp cbtopp cbtopp sg13_lv_pmos w=4u l=0.13u ng=2 $ lets the gate follow cb down at the end of track
xcasp gatep vdd dnp vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cascode, gate down in 0.1 ns
xcbp1 cbtopp cbbotp cap_cmim w=12.9u l=12.9u mm_ok=1 $ six 250 fF units, about 34x the gate node, and six centre exactly in the array
xcbp2 cbtopp cbbotp cap_cmim w=12.9u l=12.9u mm_ok=1
xcbp3 cbtopp cbbotp cap_cmim w=12.9u l=12.9u mm_ok=1
xcbp4 cbtopp cbbotp cap_cmim w=12.9u l=12.9u mm_ok=1
xcbp5 cbtopp cbbotp cap_cmim w=12.9u l=12.9u mm_ok=1
xcbp6 cbtopp cbbotp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp1 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1 $ 3 pF as twelve 250 fF units
xcsp2 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp3 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp4 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp5 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp6 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp7 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp8 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp9 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp10 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp11 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp12 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1

* n side switch
xmsn botn gaten inn vss sg13_lv_nmos w=16u l=0.13u ng=8 $ ron under 150 ohm at ss_cold with body effect
xmcn cbtopn gaten vdd cbtopn sg13_lv_pmos w=2u l=0.13u ng=1 $ recharges cb within hold
xmrn gaten sern cbtopn cbtopn sg13_lv_pmos w=4u l=0.13u ng=2 $ lets the gate follow cb down at the end of track
xcasn gaten vdd dnn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cascode, gate down in 0.1 ns
xcbn1 cbtopn cbbotn cap_cmim w=12.9u l=12.9u mm_ok=1 $ six 250 fF units, about 34x the gate node, and six centre exactly in the array
xcbn2 cbtopn cbbotn cap_cmim w=12.9u l=12.9u mm_ok=1
xcbn3 cbtopn cbbotn cap_cmim w=12.9u l=12.9u mm_ok=1
xcbn4 cbtopn cbbotn cap_cmim w=12.9u l=12.9u mm_ok=1
xcbn5 cbtopn cbbotn cap_cmim w=12.9u l=12.9u mm_ok=1
xcbn6 cbtopn cbbotn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn1 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1 $ 3 pF as twelve 250 fF units
xcsn2 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn3 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn4 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn5 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn6 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn7 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn8 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn9 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn10 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn11 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn12 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1

.ends swpair
