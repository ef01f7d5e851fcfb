swpair block case: the extracted cell with renumbered devices, as in the step bench
.include renumbered_swpair.spice

* supply and inputs
vsup vdd 0 1.2
vss vss 0 0
rsrcp srcp inp 50
rsrcn srcn inn 50
bsrcp srcp 0 v = 0.6 + 0.25 * sin(6.28e8 * time)
bsrcn srcn 0 v = 0.6 - 0.25 * sin(6.28e8 * time)

* timing stand-in: the input gates to the bottom of cb, on a net of the bench
xtgp cbbotp trk inp vss sg13_lv_nmos w=12u l=0.13u ng=6
xtgn cbbotn trk inn vss sg13_lv_nmos w=12u l=0.13u ng=6

xdut inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd vss swpair

.control
tran 20p 20n
write case.raw
.endc
.end
