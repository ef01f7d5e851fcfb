* two-stage miller ota with switched-capacitor cmfb

.subckt ota inp inn outp outn sensep sensen cm1o cm1i vbp vbn vbcm vcm phi1 phi1b phi2 phi2b vdd vss

* input stage
xtail s vbp vdd vdd sg13_lv_pmos w=112u l=0.5u ng=28 $ 28 bias units, 280 uA for slew at ss_cold
xinp ap inp s s sg13_lv_pmos w=80u l=0.4u ng=10 $ gm 1.6 mS, gate area kept for beta 0.85
xinn an inn s s sg13_lv_pmos w=80u l=0.4u ng=10 $ matches xinp
xcpp o1p vss ap vdd sg13_lv_pmos w=64u l=1u ng=8 $ gate on vss, its vsg sets the pair drain
xcpn o1n vss an vdd sg13_lv_pmos w=64u l=1u ng=8 $ matches xcpp
xcnp o1p vnc bp vss sg13_lv_nmos w=160u l=0.5u ng=32 $ wide, low vdsat under the raised load drain
xcnn o1n vnc bn vss sg13_lv_nmos w=160u l=0.5u ng=32 $ matches xcnp
xldp bp cm1i vss vss sg13_lv_nmos w=112u l=1u ng=14 $ long for output resistance, wide for vdsat at ff_hot
xldn bn cm1i vss vss sg13_lv_nmos w=112u l=1u ng=14 $ matches xldp

* nmos cascode bias
xvncs vnc vbp vdd vdd sg13_lv_pmos w=4u l=0.5u $ one bias unit, 10 uA
xvnct vnc vnc vncx vss sg13_lv_nmos w=12.8u l=0.5u $ cascode density
xvncb vncx vncx vss vss sg13_lv_nmos w=10u l=0.5u $ sets load vds, keeps xldp out of triode at ff_hot

* first-stage common-mode loop
* o1p and o1n are held at vref, the gate voltage that gives the drivers 22 times the
* vbcm reference current, so the second stage current does not follow first-stage mismatch.
* The loop leaves the mirror master on cm1o and reaches the load gates on cm1i; the top level
* ties the two, and the loop bench opens the loop there.
xcmt t vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ two bias units, 20 uA
xcmp cma o1p t t sg13_lv_pmos w=16u l=0.5u ng=4 $ half of the sense side, wide and short for a low vsg, so xcmt keeps its vdsat at ss with bcs
xcmn cma o1n t t sg13_lv_pmos w=16u l=0.5u ng=4 $ half of the sense side
xcmr cm1o vref t t sg13_lv_pmos w=32u l=0.5u ng=8 $ reference side, equal to both halves
xcma cma cma vss vss sg13_lv_nmos w=8u l=1u $ dummy diode, matches xcmf
xcmf cm1o cm1o vss vss sg13_lv_nmos w=8u l=1u $ mirror master, 1:14 to xldp as xcmt is to the tail

* driver reference
xrefp vref vbcm vdd vdd sg13_lv_pmos w=4.5u l=1u $ one load finger, 10 uA at vbcm
xrefn vref vref vss vss sg13_lv_nmos w=2.75u l=1u $ one driver finger, 10 % wide for the driver clm at 0.6 V

* first-stage outputs shorted in track, so the idle ota does not rail
xtrn o1p phi1 o1n vss sg13_lv_nmos w=6u l=0.13u $ clears the held state through cc within the track phase at ss_cold
xtrp o1p phi1b o1n vdd sg13_lv_pmos w=12u l=0.13u $ pmos half of the gate

* output stage
xdrp outp o1p vss vss sg13_lv_nmos w=110u l=1u ng=44 $ 44 driver fingers, gm2 for the second pole under the differential capacitor
xdrn outn o1n vss vss sg13_lv_nmos w=110u l=1u ng=44 $ matches xdrp
xlop outp vctrl vdd vdd sg13_lv_pmos w=198u l=1u ng=44 $ 44 fingers of xrefp, sources the differential capacitor in a full-scale flip
xlon outn vctrl vdd vdd sg13_lv_pmos w=198u l=1u ng=44 $ matches xlop

* miller compensation
xrzp outp zp vss rppd w=1u l=2.1u $ about 610 ohm; larger puts a slow doublet into the settling
xrzn outn zn vss rppd w=1u l=2.1u $ matches xrzp
xccp zp o1p cap_cmim w=53.2u l=53.2u mm_ok=1 $ 4.25 pF, first-stage noise within the loop band
xccn zn o1n cap_cmim w=53.2u l=53.2u mm_ok=1 $ matches xccp

* differential output capacitance
* the two halves point opposite ways, so each output sees one top and one bottom plate
xcdp outp outn cap_cmim w=28.87u l=28.87u mm_ok=1 $ 1.25 pF, with xcdn 5 pF per side in the differential mode
xcdn outn outp cap_cmim w=28.87u l=28.87u mm_ok=1 $ matches xcdp

* sc cmfb
* the control node drives only the output pmos loads; on the tail or the first-stage
* loads the same control would be positive feedback.
xcsp sensep vctrl cap_cmim w=18.26u l=18.26u mm_ok=1 $ 500 fF sense, scaled with the load gate area
xcsn sensen vctrl cap_cmim w=18.26u l=18.26u mm_ok=1 $ 500 fF sense, scaled with the load gate area
xcrp rtp rbp cap_cmim w=18.26u l=18.26u mm_ok=1 $ 500 fF refresh, equal to sense
xcrn rtn rbn cap_cmim w=18.26u l=18.26u mm_ok=1 $ 500 fF refresh, equal to sense

* refresh switches, transmission gates at clock levels
xs1np rtp phi1 vcm vss sg13_lv_nmos w=2u l=0.13u $ refreshes 250 fF from vbcm and vcm at ss_cold
xs1pp rtp phi1b vcm vdd sg13_lv_pmos w=4u l=0.13u $ pmos half
xs2np rbp phi1 vbcm vss sg13_lv_nmos w=2u l=0.13u $ matches xs1np
xs2pp rbp phi1b vbcm vdd sg13_lv_pmos w=4u l=0.13u $ pmos half
xs3np rtp phi2 sensep vss sg13_lv_nmos w=1u l=0.13u $ small, injects into vctrl
xs3pp rtp phi2b sensep vdd sg13_lv_pmos w=2u l=0.13u $ pmos half
xs4np rbp phi2 vctrl vss sg13_lv_nmos w=1u l=0.13u $ small, injects into vctrl
xs4pp rbp phi2b vctrl vdd sg13_lv_pmos w=2u l=0.13u $ pmos half

xs1nn rtn phi1 vcm vss sg13_lv_nmos w=2u l=0.13u $ matches xs1np
xs1pn rtn phi1b vcm vdd sg13_lv_pmos w=4u l=0.13u $ pmos half
xs2nn rbn phi1 vbcm vss sg13_lv_nmos w=2u l=0.13u $ matches xs1np
xs2pn rbn phi1b vbcm vdd sg13_lv_pmos w=4u l=0.13u $ pmos half
xs3nn rtn phi2 sensen vss sg13_lv_nmos w=1u l=0.13u $ small, injects into vctrl
xs3pn rtn phi2b sensen vdd sg13_lv_pmos w=2u l=0.13u $ pmos half
xs4nn rbn phi2 vctrl vss sg13_lv_nmos w=1u l=0.13u $ small, injects into vctrl
xs4pn rbn phi2b vctrl vdd sg13_lv_pmos w=2u l=0.13u $ pmos half

.ends ota
