swpair step bench
.include circuits/swtiming.sp

* supply and clocks
vsup vdd 0 pwl(0 0 50n {vdd})
vss vss 0 0
vphi phi1 0 pulse(0 {vdd} 200n 200p 200p 46.8n 100n)
vphib phi1b 0 pulse({vdd} 0 200n 200p 200p 46.8n 100n)

* full-scale differential steps in mid-hold, through 50 ohm
vsrcp srcp 0 pulse(0.35 0.85 270n 100p 100p 99.9n 200n)
vsrcn srcn 0 pulse(0.85 0.35 270n 100p 100p 99.9n 200n)
rsrcp srcp inp 50
rsrcn srcn inn 50

* top-plate switch stand-in
vtop vtop 0 0.3
rtopp topp vtop 20
rtopn topn vtop 20

xdut inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd vss swpair
xtim inp inn phi1 phi1b cbbotp cbbotn serp sern dnp dnn vdd vss swtiming

* every node is saved: the junction figure reads them all

.control
tran 20p 720n 0 10p uic
write swpair_step.raw
let run = time ge 250n
let half = vecmax(v(vdd)) / 2

* gate against both channel ends of the sampling switches
let pair = vector(4)
let pair[0] = vecmax((v(xdut.gatep) - v(botp)) * run)
let pair[1] = vecmax((v(xdut.gatep) - v(inp)) * run)
let pair[2] = vecmax((v(xdut.gaten) - v(botn)) * run)
let pair[3] = vecmax((v(xdut.gaten) - v(inn)) * run)
let vgd = vecmax(pair)
echo "vgd_max_v = $&vgd"

* turn-off timing
meas tran gate_off trig v(phi1) val=$&half td=640n fall=1 targ v(xdut.gatep) val=0.3 td=640n fall=1
meas tran pd_gap trig v(serp) val=$&half td=640n rise=1 targ v(xtim.pd) val=$&half td=640n rise=1
let gate_off_ns = gate_off * 1e9
let pd_gap_ps = pd_gap * 1e12
echo "gate_off_ns = $&gate_off_ns"
echo "pd_gap_ps = $&pd_gap_ps"

* device voltages after start-up, p side
let sw = run * ((v(xdut.gatep) - v(inp) gt 0.3) + (v(xdut.gatep) - v(botp) gt 0.3) gt 0)
let vd = vector(24)
let vd[0] = vecmax(abs(v(xdut.gatep) - v(inp)) * run)
let vd[1] = vecmax(abs(v(xdut.gatep) - v(botp)) * run)
let vd[2] = vecmax(abs(v(botp) - v(inp)) * run)
let vd[3] = vecmax(abs(v(xdut.gatep) * (1 - sw)) * run)
let vd[4] = vecmax(abs(v(xdut.gatep) - v(vdd)) * run)
let vd[5] = vecmax(abs(v(xdut.cbtopp) - v(vdd)) * run)
let vd[6] = vecmax(abs(v(xdut.gatep) - v(xdut.cbtopp)) * run)
let vd[7] = vecmax(abs(v(serp) - v(xdut.cbtopp)) * run)
let vd[8] = vecmax(abs(v(serp) - v(xdut.gatep)) * run)
let vd[9] = vecmax(abs(v(xdut.gatep) - v(dnp)) * run)
let vd[10] = vecmax(abs(v(vdd) - v(dnp)) * run)
let vd[11] = vecmax(abs(v(dnp)) * run)
let vd[12] = vecmax(abs(v(xdut.cbtopp) - v(cbbotp)) * run)
let vd[13] = vecmax(abs(v(cbbotp) - v(inp)) * run)
let vd[14] = vecmax(abs(v(xtim.trk) - v(inp)) * run)
let vd[15] = vecmax(abs(v(xtim.trk) - v(cbbotp)) * run)
let vd[16] = vecmax(abs(v(xtim.trkb) - v(inp)) * run)
let vd[17] = vecmax(abs(v(xtim.trkb) - v(cbbotp)) * run)
let vd[18] = vecmax(abs(v(serp) - v(cbbotp)) * run)
let vd[19] = vecmax(abs(v(xtim.en) - v(serp)) * run)
let vd[20] = vecmax(abs(v(xtim.enb) - v(cbbotp)) * run)
let vd[21] = vecmax(abs(v(serp) - v(vdd)) * run)
let vd[22] = vecmax(abs(v(xtim.clamp) - v(cbbotp)) * run)
let vd[23] = vecmax(abs(v(topp) - v(botp)) * run)
let vmax = vecmax(vd)
echo "vmax_v = $&vmax"
print vd
.endc

.end
