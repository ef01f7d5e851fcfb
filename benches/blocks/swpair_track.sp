swpair track bench
.include circuits/swtiming.sp

.param tper=100n tdel=200n fin=4.84meg

* supply and clocks
vsup vdd 0 pwl(0 0 50n {vdd})
vss vss 0 0
vphi phi1 0 pulse(0 {vdd} {tdel} 200p 200p 46.8n {tper})
vphib phi1b 0 pulse({vdd} 0 {tdel} 200p 200p 46.8n {tper})

* full-scale differential sine through 50 ohm
vsrcp srcp 0 sin(0.6 0.25 {fin})
vsrcn srcn 0 sin(0.6 -0.25 {fin})
rsrcp srcp inp 50
rsrcn srcn inn 50

* top-plate switch stand-in
vtop vtop 0 0.3
rtopp topp vtop 20
rtopn topn vtop 20

xdut inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd vss swpair
xtim inp inn phi1 phi1b cbbotp cbbotn serp sern dnp dnn vdd vss swtiming

.save v(srcp) v(srcn) v(inp) v(inn) v(botp) v(botn) v(topp) v(topn) v(vdd) v(phi1)
+ v(xdut.gatep) v(xdut.cbtopp) v(cbbotp) v(serp) v(dnp)
+ v(xdut.gaten) v(xdut.cbtopn) v(cbbotn) v(sern) v(dnn)
+ v(xtim.trk) v(xtim.trkb) v(xtim.en) v(xtim.enb) v(xtim.pd) v(xtim.clamp)

.control
tran 20p 1.3u 0 10p uic

* settled track and end-of-track windows
let phase = time - 200n - floor((time - 200n) / 100n) * 100n
let run = time ge 300n
let settled = run * (phase ge 6n) * (phase le 46.5n)
let endtrack = run * (phase ge 46.6n) * (phase le 46.9n)

* boosted gate-source voltage in track
let vgsp = v(xdut.gatep) - v(botp)
let vgsn = v(xdut.gaten) - v(botn)
let pair = vector(2)
let pair[0] = vecmin(vgsp * settled + 9 * (1 - settled))
let pair[1] = vecmin(vgsn * settled + 9 * (1 - settled))
let vgs_lo = vecmin(pair)
let pair[0] = vecmax(vgsp * settled)
let pair[1] = vecmax(vgsn * settled)
let vgs_hi = vecmax(pair)
echo "vgs_min_v = $&vgs_lo"
echo "vgs_max_v = $&vgs_hi"
let vgs_frac = vgs_lo / vecmax(v(vdd))
echo "vgs_min_vdd = $&vgs_frac"

* input range seen in the settled windows
let inlo = vecmin(v(inp) * settled + 9 * (1 - settled))
let inhi = vecmax(v(inp) * settled)
echo "in_min_v = $&inlo"
echo "in_max_v = $&inhi"

* tracking error at the end of track
let errp = abs(v(botp) - v(inp)) * endtrack
let errn = abs(v(botn) - v(inn)) * endtrack
let pair[0] = vecmax(errp)
let pair[1] = vecmax(errn)
let track_err = 1000 * vecmax(pair)
echo "track_err_mv = $&track_err"

* boost lag, bottom plate of cb against the input
let lagp = abs(v(cbbotp) - v(inp)) * settled
let lagn = abs(v(cbbotn) - v(inn)) * settled
let pair[0] = vecmax(lagp)
let pair[1] = vecmax(lagn)
let gate_lag = 1000 * vecmax(pair)
echo "gate_lag_mv = $&gate_lag"

* on-resistance where the sine current is large, from the drops across source and switch
let big = settled * (abs(v(srcp) - v(inp)) gt 0.8m)
let ron = 50 * (v(inp) - v(botp)) / (v(srcp) - v(inp) + 1 - big) * big
let ron_mid = vecmax(ron)
echo "ron_mid_ohm = $&ron_mid"

* gate against input, spread over the settled windows
let gip = (v(xdut.gatep) - v(inp))
let gi_lo = vecmin(gip * settled + 9 * (1 - settled))
let gi_hi = vecmax(gip * settled)
let gi_spread = 1000 * (gi_hi - gi_lo)
echo "gate_in_spread_mv = $&gi_spread"

* device voltages after start-up, p side
let sw = run * ((v(xdut.gatep) - v(inp) gt 0.3) + (v(xdut.gatep) - v(botp) gt 0.3) gt 0)
let vd = vector(24)
let vd[0] = vecmax(abs(v(xdut.gatep) - v(inp)))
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

* forward bias of p+ over its n-well and of n+ under the substrate
let fw = vector(6)
let fw[0] = vecmax((v(xdut.gatep) - v(xdut.cbtopp)) * run)
let fw[1] = vecmax((v(vdd) - v(xdut.cbtopp)) * run)
let fw[2] = vecmax((v(serp) - v(vdd)) * run)
let fw[3] = vecmax((v(cbbotp) - v(vdd)) * run)
let fw[4] = vecmax(-v(cbbotp) * run)
let fw[5] = vecmax(-v(xdut.gatep) * run)
let fwd = vecmax(fw)
echo "junction_fwd_v = $&fwd"
print fw
.endc

.end
