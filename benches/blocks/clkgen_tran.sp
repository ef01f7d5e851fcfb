clkgen timing and power

* supply ramp, the latch starts from zero
vsup vdd 0 pwl(0 0 100n {vdd})
vgnd vss 0 0

* bench clock, 10 MHz
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)
rclk clksrc clk 100

xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss clkgen

* switch and gate loads
xl1 phi1 vss cparasitic c=150f
xl1b phi1b vss cparasitic c=150f
xl1e phi1e vss cparasitic c=40f
xl1eb phi1eb vss cparasitic c=10f
xl2 phi2 vss cparasitic c=330f
xl2b phi2b vss cparasitic c=370f

.control
save phi1 phi1b phi1e phi1eb phi2 phi2b vdd i(vsup)
save xdut.ckb xdut.ck xdut.n1 xdut.n1s xdut.n2 xdut.n2s xdut.rc11 xdut.e1 xdut.rc12
save xdut.d12 xdut.l1 xdut.y11 xdut.y12 xdut.x1 xdut.x1s xdut.y13 xdut.y14 xdut.rc21
save xdut.d21 xdut.rc22 xdut.d22 xdut.l2 xdut.y21 xdut.y22
tran 10p 520n uic
let vs = v(vdd)[length(time) - 1]
let vh = 0.5 * vs
let vlo = 0.1 * vs
let vhi = 0.9 * vs

* non-overlap and phi1e timing in the last period
meas tran t1f when v(phi1)=$&vh fall=1 td=400n
meas tran t2r when v(phi2)=$&vh rise=1 td=400n
meas tran t2f when v(phi2)=$&vh fall=1 td=400n
meas tran t1r when v(phi1)=$&vh rise=1 td=400n
meas tran te1f when v(phi1e)=$&vh fall=1 td=400n
meas tran te1r when v(phi1e)=$&vh rise=1 td=400n
let gap12 = (t2r - t1f) * 1e9
let gap21 = (t1r - t2f) * 1e9
let lead = (t1f - te1f) * 1e9
let rise1e = (te1r - t1r) * 1e9

* skew to the complements, both edges
meas tran tb1r when v(phi1b)=$&vh rise=1 td=400n
meas tran tb1f when v(phi1b)=$&vh fall=1 td=400n
meas tran tb2r when v(phi2b)=$&vh rise=1 td=400n
meas tran tb2f when v(phi2b)=$&vh fall=1 td=400n
meas tran tber when v(phi1eb)=$&vh rise=1 td=400n
meas tran tbef when v(phi1eb)=$&vh fall=1 td=400n
compose skews values abs(tb1r-t1f) abs(tb1f-t1r) abs(tb2r-t2f) abs(tb2f-t2r) abs(tber-te1f) abs(tbef-te1r)
let skew = vecmax(skews) * 1e12

* 10-90 % edges
let edge = 0
foreach node phi1 phi1b phi1e phi1eb phi2 phi2b
  meas tran tr trig v($node) val=$&vlo rise=1 td=400n targ v($node) val=$&vhi rise=1 td=400n
  meas tran tf trig v($node) val=$&vhi fall=1 td=400n targ v($node) val=$&vlo fall=1 td=400n
  let edge = (edge + tr * 1e12 + abs(edge - tr * 1e12)) / 2
  let edge = (edge + tf * 1e12 + abs(edge - tf * 1e12)) / 2
end

* supply power over the last three periods
meas tran isup avg i(vsup) from=210n to=510n
let power = -isup * vs * 1e6

* node excursion past either rail
* the supply ramp is left out because the bench clock already swings to the final vdd there
let settled = time ge 100n
let excess = 0
foreach node phi1 phi1b phi1e phi1eb phi2 phi2b xdut.ckb xdut.ck xdut.n1 xdut.n1s xdut.n2 xdut.n2s xdut.rc11 xdut.e1 xdut.rc12 xdut.d12 xdut.l1 xdut.y11 xdut.y12 xdut.x1 xdut.x1s xdut.y13 xdut.y14 xdut.rc21 xdut.d21 xdut.rc22 xdut.d22 xdut.l2 xdut.y21 xdut.y22
  let over = vecmax((v($node) - v(vdd)) * settled)
  let under = vecmax(-v($node) * settled)
  let excess = (excess + over + abs(excess - over)) / 2
  let excess = (excess + under + abs(excess - under)) / 2
end

echo "gap_12_ns = $&gap12"
echo "gap_21_ns = $&gap21"
echo "lead_1e_ns = $&lead"
echo "rise_1e_ns = $&rise1e"
echo "edge_ps = $&edge"
echo "skew_ps = $&skew"
echo "power_uw = $&power"
echo "node_excess_v = $&excess"
.endc
.end
