ota_op: headroom of the amplifier's stacked devices in the mid-scale hold state
.include circuits/trackhold.sp

.param tramp=200n tclock=0.5u

* supply, common mode and clock; the clock is low at DC, which is the hold state
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vvcm vcmsrc 0 dc 0.6 pwl(0 0 {tramp} 0.6)
rvcm vcmsrc vcm 100
vclk clksrc 0 dc 0 pulse(0 {vdd} {tclock} 200p 200p 49.8n 100n)
rclk clksrc clk 50

* mid-scale input for the first state, +0.5 V differential for the second
vinp inpsrc 0 dc 0.6 pwl(0 0 {tramp} 0.6 1.575u 0.6 1.576u 0.85)
rinp inpsrc inp 50
vinn innsrc 0 dc 0.6 pwl(0 0 {tramp} 0.6 1.575u 0.6 1.576u 0.35)
rinn innsrc inn 50

* adc load
xloadp outp 0 cap_cmim w=25.82u l=25.82u mm_ok=1
xloadn outn 0 cap_cmim w=25.82u l=25.82u mm_ok=1

xdut inp inn outp outn clk vcm vdd 0 trackhold

* holders, open in the transient and 1 kohm for the operating points
* The top plates are held as in the loop bench. The control node is held where the refresh leaves
* it in the periodic steady state, with the sense capacitors at vcm - vref, so the operating point
* gives the static common-mode error that no loop gain removes.
vhtp htpc 0 dc 0.45
bhtp htp 0 v = v(htpc) + 0.5*(v(outp) - v(outn) - v(hodc))
rhtp xdut.topp htp 1e15
vhtn htnc 0 dc 0.45
bhtn htn 0 v = v(htnc) - 0.5*(v(outp) - v(outn) - v(hodc))
vhod hodc 0 dc 0
rhtn xdut.topn htn 1e15
bhvc hvc 0 v = v(xdut.xota.vref) + 0.5*(v(outp) + v(outn)) - v(vcm)
rhvc xdut.xota.vctrl hvc 1e15


.control
tran 0.1n 1.7u 0 1n uic
alter rhtp resistance = 1k
alter rhtn resistance = 1k
alter rhvc resistance = 1k
meas tran supply find v(vdd) at=1.595u

* the sources keep their final values for the operating point
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vvcm[pwl] = [ 0 0.6 1 0.6 ]
alter @vinp[pwl] = [ 0 0.6 1 0.6 ]
alter @vinn[pwl] = [ 0 0.6 1 0.6 ]
optran 1 1 1 1n 2u 0
meas tran tp1 find v(xdut.topp) at=1.595u
meas tran tn1 find v(xdut.topn) at=1.595u
meas tran op1 find v(outp) at=1.595u
meas tran on1 find v(outn) at=1.595u
meas tran tp2 find v(xdut.topp) at=1.695u
meas tran tn2 find v(xdut.topn) at=1.695u
meas tran op2 find v(outp) at=1.695u
meas tran on2 find v(outn) at=1.695u
alter vhtp dc = tran1.tp1
alter vhtn dc = tran1.tn1
alter vhod dc = tran1.op1 - tran1.on1
op

* every stacked and output device: margin is |vds| - |vdss|
foreach number 1 2
  set state = mid
  if $number = 2
    set state = held
    alter vhtp dc = tran1.tp2
    alter vhtn dc = tran1.tn2
    alter vhod dc = tran1.op2 - tran1.on2
    op
  end
  foreach dev xtail xinp xinn xcpp xcpn xcmt xcmp xcmr xlop xlon xtbp xrfs xrefp1a xrefp2a xbstp.xtail xbstp.xref xbstp.xsense xbstn.xsense
    let vds = @n.xdut.xota.{$dev}.nsg13_lv_pmos[vds]
    let vdss = @n.xdut.xota.{$dev}.nsg13_lv_pmos[vdss]
    let margin = 1e3 * (abs(vds) - abs(vdss))
    let ids = @n.xdut.xota.{$dev}.nsg13_lv_pmos[ids]
    let gm = @n.xdut.xota.{$dev}.nsg13_lv_pmos[gm]
    let gds = @n.xdut.xota.{$dev}.nsg13_lv_pmos[gds]
    echo "{$dev} {$state}: ids $&ids vds $&vds vdss $&vdss gm $&gm gds $&gds"
    echo {$dev}_{$state}_margin_mv = $&margin
  end
  foreach dev xcnp xcnn xldp xldn xdrp xdrn xbstp.xdiode xbstp.xsink xbstn.xsink
    let vds = @n.xdut.xota.{$dev}.nsg13_lv_nmos[vds]
    let vdss = @n.xdut.xota.{$dev}.nsg13_lv_nmos[vdss]
    let margin = 1e3 * (abs(vds) - abs(vdss))
    let ids = @n.xdut.xota.{$dev}.nsg13_lv_nmos[ids]
    let gm = @n.xdut.xota.{$dev}.nsg13_lv_nmos[gm]
    let gds = @n.xdut.xota.{$dev}.nsg13_lv_nmos[gds]
    echo "{$dev} {$state}: ids $&ids vds $&vds vdss $&vdss gm $&gm gds $&gds"
    echo {$dev}_{$state}_margin_mv = $&margin
  end
  echo vcmi_{$state}_v = $&v(xdut.vcmi)
  echo tail_{$state}_v = $&v(xdut.xota.s)
  echo o1p_{$state}_v = $&v(xdut.xota.o1p)
  echo bp_{$state}_v = $&v(xdut.xota.bp)
  echo ap_{$state}_v = $&v(xdut.xota.ap)
  echo vbref_{$state}_v = $&v(xdut.xota.vbref)
  echo casp_{$state}_v = $&v(xdut.casp)
  echo casn_{$state}_v = $&v(xdut.casn)
  echo bn_{$state}_v = $&v(xdut.xota.bn)
  echo o1n_{$state}_v = $&v(xdut.xota.o1n)
end
.endc
.end
