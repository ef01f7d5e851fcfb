swpair inside the top level: the extracted cell one level down
.include renumbered_swpair.spice

.subckt trackhold inp inn botp botn vdd vss
xsw inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd vss swpair
xtgp cbbotp trk inp vss sg13_lv_nmos w=12u l=0.13u ng=6
xtgn cbbotn trk inn vss sg13_lv_nmos w=12u l=0.13u ng=6
.ends trackhold

vsup vdd 0 1.2
xdut inp inn botp botn vdd 0 trackhold
.tran 20p 20n
.end
