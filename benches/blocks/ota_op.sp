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

* margin is |vds| - |vdss|

let xtail_margin_mv = 1e3 * (abs(@n.xdut.xota.xtail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xtail.nsg13_lv_pmos[vdss]))
echo "xtail: ids $&@n.xdut.xota.xtail.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xtail.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xtail.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xtail.nsg13_lv_pmos[gm]"
echo "xtail_margin_mv = $&xtail_margin_mv"
let xinp_margin_mv = 1e3 * (abs(@n.xdut.xota.xinp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xinp.nsg13_lv_pmos[vdss]))
echo "xinp: ids $&@n.xdut.xota.xinp.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xinp.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xinp.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xinp.nsg13_lv_pmos[gm]"
echo "xinp_margin_mv = $&xinp_margin_mv"
let xcpp_margin_mv = 1e3 * (abs(@n.xdut.xota.xcpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcpp.nsg13_lv_pmos[vdss]))
echo "xcpp: ids $&@n.xdut.xota.xcpp.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xcpp.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xcpp.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xcpp.nsg13_lv_pmos[gm]"
echo "xcpp_margin_mv = $&xcpp_margin_mv"
let xcnp_margin_mv = 1e3 * (abs(@n.xdut.xota.xcnp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xcnp.nsg13_lv_nmos[vdss]))
echo "xcnp: ids $&@n.xdut.xota.xcnp.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xcnp.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xcnp.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xcnp.nsg13_lv_nmos[gm]"
echo "xcnp_margin_mv = $&xcnp_margin_mv"
let xldp_margin_mv = 1e3 * (abs(@n.xdut.xota.xldp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xldp.nsg13_lv_nmos[vdss]))
echo "xldp: ids $&@n.xdut.xota.xldp.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xldp.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xldp.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xldp.nsg13_lv_nmos[gm]"
echo "xldp_margin_mv = $&xldp_margin_mv"
let xcmt_margin_mv = 1e3 * (abs(@n.xdut.xota.xcmt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcmt.nsg13_lv_pmos[vdss]))
echo "xcmt: ids $&@n.xdut.xota.xcmt.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xcmt.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xcmt.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xcmt.nsg13_lv_pmos[gm]"
echo "xcmt_margin_mv = $&xcmt_margin_mv"
let xcmp_margin_mv = 1e3 * (abs(@n.xdut.xota.xcmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcmp.nsg13_lv_pmos[vdss]))
echo "xcmp: ids $&@n.xdut.xota.xcmp.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xcmp.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xcmp.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xcmp.nsg13_lv_pmos[gm]"
echo "xcmp_margin_mv = $&xcmp_margin_mv"
let xcmr_margin_mv = 1e3 * (abs(@n.xdut.xota.xcmr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcmr.nsg13_lv_pmos[vdss]))
echo "xcmr: ids $&@n.xdut.xota.xcmr.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xcmr.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xcmr.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xcmr.nsg13_lv_pmos[gm]"
echo "xcmr_margin_mv = $&xcmr_margin_mv"
let xdrp_margin_mv = 1e3 * (abs(@n.xdut.xota.xdrp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xdrp.nsg13_lv_nmos[vdss]))
echo "xdrp: ids $&@n.xdut.xota.xdrp.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xdrp.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xdrp.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xdrp.nsg13_lv_nmos[gm]"
echo "xdrp_margin_mv = $&xdrp_margin_mv"
let xlop_margin_mv = 1e3 * (abs(@n.xdut.xota.xlop.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xlop.nsg13_lv_pmos[vdss]))
echo "xlop: ids $&@n.xdut.xota.xlop.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xlop.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xlop.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xlop.nsg13_lv_pmos[gm]"
echo "xlop_margin_mv = $&xlop_margin_mv"
let xvnct_margin_mv = 1e3 * (abs(@n.xdut.xota.xvnct.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xvnct.nsg13_lv_nmos[vdss]))
echo "xvnct: ids $&@n.xdut.xota.xvnct.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xvnct.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xvnct.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xvnct.nsg13_lv_nmos[gm]"
echo "xvnct_margin_mv = $&xvnct_margin_mv"
let xvncb_margin_mv = 1e3 * (abs(@n.xdut.xota.xvncb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xvncb.nsg13_lv_nmos[vdss]))
echo "xvncb: ids $&@n.xdut.xota.xvncb.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xvncb.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xvncb.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xvncb.nsg13_lv_nmos[gm]"
echo "xvncb_margin_mv = $&xvncb_margin_mv"
echo "vcmi_v = $&v(xdut.vcmi)"
echo "tail_v = $&v(xdut.xota.s)"
echo "vref_v = $&v(xdut.xota.vref)"

* the +0.5 v held state, p side high
alter vhtp dc = tran1.tp2
alter vhtn dc = tran1.tn2
alter vhod dc = tran1.op2 - tran1.on2
op

let xtail_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xtail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xtail.nsg13_lv_pmos[vdss]))
echo "xtail: ids $&@n.xdut.xota.xtail.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xtail.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xtail.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xtail.nsg13_lv_pmos[gm]"
echo "xtail_held_margin_mv = $&xtail_held_margin_mv"
let xinp_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xinp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xinp.nsg13_lv_pmos[vdss]))
echo "xinp: ids $&@n.xdut.xota.xinp.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xinp.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xinp.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xinp.nsg13_lv_pmos[gm]"
echo "xinp_held_margin_mv = $&xinp_held_margin_mv"
let xcpp_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xcpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcpp.nsg13_lv_pmos[vdss]))
echo "xcpp: ids $&@n.xdut.xota.xcpp.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xcpp.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xcpp.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xcpp.nsg13_lv_pmos[gm]"
echo "xcpp_held_margin_mv = $&xcpp_held_margin_mv"
let xcnp_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xcnp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xcnp.nsg13_lv_nmos[vdss]))
echo "xcnp: ids $&@n.xdut.xota.xcnp.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xcnp.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xcnp.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xcnp.nsg13_lv_nmos[gm]"
echo "xcnp_held_margin_mv = $&xcnp_held_margin_mv"
let xldp_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xldp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xldp.nsg13_lv_nmos[vdss]))
echo "xldp: ids $&@n.xdut.xota.xldp.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xldp.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xldp.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xldp.nsg13_lv_nmos[gm]"
echo "xldp_held_margin_mv = $&xldp_held_margin_mv"
let xcmt_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xcmt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcmt.nsg13_lv_pmos[vdss]))
echo "xcmt: ids $&@n.xdut.xota.xcmt.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xcmt.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xcmt.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xcmt.nsg13_lv_pmos[gm]"
echo "xcmt_held_margin_mv = $&xcmt_held_margin_mv"
let xcmp_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xcmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcmp.nsg13_lv_pmos[vdss]))
echo "xcmp: ids $&@n.xdut.xota.xcmp.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xcmp.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xcmp.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xcmp.nsg13_lv_pmos[gm]"
echo "xcmp_held_margin_mv = $&xcmp_held_margin_mv"
let xcmr_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xcmr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcmr.nsg13_lv_pmos[vdss]))
echo "xcmr: ids $&@n.xdut.xota.xcmr.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xcmr.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xcmr.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xcmr.nsg13_lv_pmos[gm]"
echo "xcmr_held_margin_mv = $&xcmr_held_margin_mv"
let xdrp_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xdrp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xdrp.nsg13_lv_nmos[vdss]))
echo "xdrp: ids $&@n.xdut.xota.xdrp.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xdrp.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xdrp.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xdrp.nsg13_lv_nmos[gm]"
echo "xdrp_held_margin_mv = $&xdrp_held_margin_mv"
let xlop_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xlop.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xlop.nsg13_lv_pmos[vdss]))
echo "xlop: ids $&@n.xdut.xota.xlop.nsg13_lv_pmos[ids] vds $&@n.xdut.xota.xlop.nsg13_lv_pmos[vds] vdss $&@n.xdut.xota.xlop.nsg13_lv_pmos[vdss] gm $&@n.xdut.xota.xlop.nsg13_lv_pmos[gm]"
echo "xlop_held_margin_mv = $&xlop_held_margin_mv"
let xvnct_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xvnct.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xvnct.nsg13_lv_nmos[vdss]))
echo "xvnct: ids $&@n.xdut.xota.xvnct.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xvnct.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xvnct.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xvnct.nsg13_lv_nmos[gm]"
echo "xvnct_held_margin_mv = $&xvnct_held_margin_mv"
let xvncb_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xvncb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xvncb.nsg13_lv_nmos[vdss]))
echo "xvncb: ids $&@n.xdut.xota.xvncb.nsg13_lv_nmos[ids] vds $&@n.xdut.xota.xvncb.nsg13_lv_nmos[vds] vdss $&@n.xdut.xota.xvncb.nsg13_lv_nmos[vdss] gm $&@n.xdut.xota.xvncb.nsg13_lv_nmos[gm]"
echo "xvncb_held_margin_mv = $&xvncb_held_margin_mv"
let xinn_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xinn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xinn.nsg13_lv_pmos[vdss]))
echo "xinn_held_margin_mv = $&xinn_held_margin_mv"
let xcpn_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xcpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcpn.nsg13_lv_pmos[vdss]))
echo "xcpn_held_margin_mv = $&xcpn_held_margin_mv"
let xcnn_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xcnn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xcnn.nsg13_lv_nmos[vdss]))
echo "xcnn_held_margin_mv = $&xcnn_held_margin_mv"
let xldn_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xldn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xldn.nsg13_lv_nmos[vdss]))
echo "xldn_held_margin_mv = $&xldn_held_margin_mv"
let xdrn_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xdrn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xdrn.nsg13_lv_nmos[vdss]))
echo "xdrn_held_margin_mv = $&xdrn_held_margin_mv"
let xlon_held_margin_mv = 1e3 * (abs(@n.xdut.xota.xlon.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xlon.nsg13_lv_pmos[vdss]))
echo "xlon_held_margin_mv = $&xlon_held_margin_mv"
.endc
.end
