swpair capacitor units

* every port on its own net, so the units group by the nets they join
vdd vdd 0 {vdd}
rinp inp 0 1
rinn inn 0 1
rbotp botp 0 1
rbotn botn 0 1
rtopp topp 0 1
rtopn topn 0 1
rcbbotp cbbotp 0 1
rcbbotn cbbotn 0 1
rserp serp 0 1
rsern sern 0 1
rdnp dnp 0 1
rdnn dnn 0 1

xdut inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd 0 swpair

.control
op
show c : capacitance
.endc

.end
