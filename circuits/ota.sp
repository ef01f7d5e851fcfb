* two-stage miller ota with switched-capacitor cmfb

.subckt ota inp inn outp outn sensep sensen cm1o cm1i boostp boostn gatep gaten vbp vbn vbcm vcm phi1 phi1b phi2 phi2b vdd vss

* tail bias
* The tail's own diode runs at half the bias unit's density, so the tail keeps its vds clear of
* vdsat at ss_hot, where the pair's common source leaves it about 0.2 V. The common-mode branch's
* tail shares it, so the loads' share of the tail current holds over the corners.
xtbn vbpt vbn vss vss sg13_lv_nmos w=13.4u l=2u ng=2 $ 0.84 of an nmos bias unit, 10.7 uA with its drain near vdd, 450 uA in the tail at tt
xtbp vbpt vbpt vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ diode at half the unit density

* input stage
xtail s vbpt vdd vdd sg13_lv_pmos w=336u l=0.5u ng=84 $ 42 diodes' worth, 450 uA at tt and 320 uA at ss_hot, for gm1 and slew
xinp ap inp s s sg13_lv_pmos w=120u l=0.4u ng=15 $ width follows the tail, density and vcmi replica kept
xinn an inn s s sg13_lv_pmos w=120u l=0.4u ng=15 $ matches xinp
xcpp o1p vpcg ap vdd sg13_lv_pmos w=134.4u l=0.7u ng=16 $ gate 45 mV above vss, its vsg sets the pair drain; wide to lift the pair clear of vdsat, 0.7u for the unboosted side's resistance (1u cost 8 deg of pm_dm at ff_hot)
xcpn o1n vpcg an vdd sg13_lv_pmos w=134.4u l=0.7u ng=16 $ matches xcpp
xcnp o1p gatep bp vss sg13_lv_nmos w=190u l=0.25u ng=38 $ short for a low vdsat, its booster gives the gain; the width sets the booster's crossover, 83 MHz at ff_hot
xcnn o1n gaten bn vss sg13_lv_nmos w=190u l=0.25u ng=38 $ matches xcnp
xldp bp cm1i vss vss sg13_lv_nmos w=168u l=1u ng=21 $ long for output resistance, wide for vdsat at ff_hot
xldn bn cm1i vss vss sg13_lv_nmos w=168u l=1u ng=21 $ matches xldp

* regulated nmos cascodes
* Each booster holds its load drain at vbref and drives its cascode's gate. The loop leaves the
* booster on boostp and reaches the gate on gatep; the top level ties the two, and the loop bench
* opens the loop there.
xbstp bp vbref boostp vbp vdd vss booster
xbstn bn vbref boostn vbp vdd vss booster

* load drain reference
* vbref is a fixed share of a driver finger's gate voltage, which is the first-stage output level,
* so each load drain sits midway between its load's vdsat and its cascode's at every corner. The
* divider's foot also lifts the pmos cascodes' gates by about 45 mV: with them on vss the cascodes
* kept 24 mV at ss_hot and ff_hot while the pair kept 93 and 204 mV. A bias
* current through a resistor put it up to 70 mV off at ff or when hot, and a share of vref itself let
* the benches' operating points settle with vref below ground through the refresh switches.
xrfs vdrv vbp vdd vdd sg13_lv_pmos w=2u l=0.5u $ half a bias unit, 5 uA
xrfd vdrv vdrv vss vss sg13_lv_nmos w=1.4u l=1u $ a driver finger's density at 5 uA
xrft vdrv vbref vss rhigh w=0.5u l=47.7u $ 141 kohm, 2.6 uA at most
xrfb vbref vpcg vss rhigh w=0.5u l=41.6u $ 123 kohm, vbref at 0.53 of vdrv
xrfg vpcg vss vss rhigh w=0.5u l=12.2u $ 36 kohm, the pmos cascodes' gates at 0.12 of vdrv

* first-stage common-mode loop
* o1p and o1n are held at the cmfb control vctrl, which the sc-cmfb keeps near vref, the gate
* voltage that gives the drivers 60 times the vbcm reference current. The output common mode is
* so set through the drivers, whose gm and miller capacitors make it a loop like the
* differential one, while the output loads stay at vbcm.
* The loop leaves the mirror master on cm1o and reaches the load gates on cm1i; the top level
* ties the two, and the loop bench opens the loop there.
xcmt t vbpt vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 $ on the tail's bias, so the loads' share tracks the tail over corners; twelve bias units, 120 uA, so the mirror master's pole stays above the output common-mode crossover; 100 uA left 59 deg at ff, 1.08 V and 85 C
xcmp cma o1p t t sg13_lv_pmos w=80u l=0.5u ng=20 $ half of the sense side, wide and short for a low vsg, so xcmt keeps its vdsat at ss with bcs
xcmn cma o1n t t sg13_lv_pmos w=80u l=0.5u ng=20 $ half of the sense side
xcmr cm1o vctrl t t sg13_lv_pmos w=160u l=0.5u ng=40 $ reference side, equal to both halves, its gate is the cmfb control
* The mirror master and its dummy are 2 x 2 stacks of six xldp fingers for their offset. They are
* 49.8u wide where six fingers are 48u, because a stack carries less than one device at the same
* gate. The master's pole (its gm against the xldp gates) limits the common-mode loops.
xcma1a cma cma cma1 vss sg13_lv_nmos w=49.8u l=1u ng=6 $ dummy diode, matches xcmf
xcma1b cma1 cma vss vss sg13_lv_nmos w=49.8u l=1u ng=6 $ series half
xcma2a cma cma cma2 vss sg13_lv_nmos w=49.8u l=1u ng=6 $ second stack
xcma2b cma2 cma vss vss sg13_lv_nmos w=49.8u l=1u ng=6 $ series half
xcmf1a cm1o cm1o cmf1 vss sg13_lv_nmos w=49.8u l=1u ng=6 $ mirror master, 6:21 to xldp as xcmt is to the tail
xcmf1b cmf1 cm1o vss vss sg13_lv_nmos w=49.8u l=1u ng=6 $ series half
xcmf2a cm1o cm1o cmf2 vss sg13_lv_nmos w=49.8u l=1u ng=6 $ second stack
xcmf2b cmf2 cm1o vss vss sg13_lv_nmos w=49.8u l=1u ng=6 $ series half

* driver reference
* 2 x 2 series-parallel stacks of one finger each, four times the area at the finger's current,
* because their offsets against the loads and drivers reach the output common mode one to one.
* The extra 3 % on xrefn moves the output common mode up by 2.3 to 3.4 mV, which centres it over
* the three corners (without it it ends up to 4 mV low).
xrefp1a refp1 vbcm vdd vdd sg13_lv_pmos w=4.5u l=1u $ one load finger, 10 uA at vbcm
xrefp1b vref vbcm refp1 vdd sg13_lv_pmos w=4.5u l=1u $ series half
xrefp2a refp2 vbcm vdd vdd sg13_lv_pmos w=4.5u l=1u $ second stack
xrefp2b vref vbcm refp2 vdd sg13_lv_pmos w=4.5u l=1u $ series half
xrefn1a vref vref refn1 vss sg13_lv_nmos w=2.83u l=1u $ one driver finger, 13 % wide: 10 % for the driver clm at 0.6 V, 3 % to centre the common mode
xrefn1b refn1 vref vss vss sg13_lv_nmos w=2.83u l=1u $ series half
xrefn2a vref vref refn2 vss sg13_lv_nmos w=2.83u l=1u $ second stack
xrefn2b refn2 vref vss vss sg13_lv_nmos w=2.83u l=1u $ series half

* first-stage outputs shorted in track, so the idle ota does not rail
xtrn o1p phi1 o1n vss sg13_lv_nmos w=6u l=0.13u $ clears the held state through cc within the track phase at ss_cold
xtrp o1p phi1b o1n vdd sg13_lv_pmos w=12u l=0.13u $ pmos half of the gate

* output stage
xdrp outp o1p vss vss sg13_lv_nmos w=137.5u l=1u ng=55 $ 55 driver fingers, gm2 for the second pole under the differential capacitor
xdrn outn o1n vss vss sg13_lv_nmos w=137.5u l=1u ng=55 $ matches xdrp
xlop outp vbcm vdd vdd sg13_lv_pmos w=247.5u l=1u ng=55 $ 55 fingers of xrefp at vbcm, sources the differential capacitor in a full-scale flip
xlon outn vbcm vdd vdd sg13_lv_pmos w=247.5u l=1u ng=55 $ matches xlop

* miller compensation
* Rz is rsil, whose value rises with temperature and at wcs. The zero then adds phase lead at
* ss_hot, where the loop is slowest, and little at ff_cold, where the crossover is already near the
* higher poles.
xrzp outp zp vss rsil w=1u l=70u $ about 500 ohm at tt; 560 ohm raised the noise at ff_hot to 153 uV
xrzn outn zn vss rsil w=1u l=70u $ matches xrzp
xccp zp o1p cap_cmim w=57.15u l=57.15u mm_ok=1 $ 4.9 pF, first-stage noise within the loop band
xccn zn o1n cap_cmim w=57.15u l=57.15u mm_ok=1 $ matches xccp

* differential output capacitance
* the two halves point opposite ways, so each output sees one top and one bottom plate
xcdp outp outn cap_cmim w=28.87u l=28.87u mm_ok=1 $ 1.25 pF, with xcdn 5 pF per side in the differential mode
xcdn outn outp cap_cmim w=28.87u l=28.87u mm_ok=1 $ matches xcdp

* sc cmfb
* The control node is the reference gate of the first-stage common-mode loop: a higher output
* common mode raises o1p and o1n, and the drivers pull the outputs back down. Through the output
* loads the same control reached about 11 dB and a 6 MHz crossover (loop bench); through the
* drivers it reaches 19 to 25 dB and 14 to 36 MHz over the five corners.
* In hold (cs + cr) / (cs + cr + xcvc + xcmr gate) is about 0.6, with the xcmr gate estimated at
* 0.5 pF. Each pF of cs or cr per side is also differential output load.
xcvc vctrl vss cap_cmim w=25.82u l=25.82u mm_ok=1 $ 1 pF, sets the loop's crossover, 73 deg at ff_hot with the 60-finger stage (none, on 44 fingers: 31 MHz and 56 deg in the first-stage loop)
xcsp sensep vctrl cap_cmim w=18.26u l=18.26u mm_ok=1 $ 500 fF sense
xcsn sensen vctrl cap_cmim w=18.26u l=18.26u mm_ok=1 $ 500 fF sense
xcrp rtp rbp cap_cmim w=18.26u l=18.26u mm_ok=1 $ 500 fF refresh, equal to sense
xcrn rtn rbn cap_cmim w=18.26u l=18.26u mm_ok=1 $ 500 fF refresh, equal to sense

* refresh switches, transmission gates at clock levels
* The hold-phase pair must bring cr to the sense voltage well within the hold at ss_cold, where
* vctrl sits near 0.42 V and both halves are weak; at 1u/2u on 250 fF it did not, and the charge
* point of the sense capacitors followed every disturbance. 4u/8u keeps a time constant of a few
* ns on 500 fF.
xs1np rtp phi1 vcm vss sg13_lv_nmos w=4u l=0.13u $ refreshes cr from vcm and vref at ss_cold
xs1pp rtp phi1b vcm vdd sg13_lv_pmos w=8u l=0.13u $ pmos half
xs2np rbp phi1 vref vss sg13_lv_nmos w=4u l=0.13u $ matches xs1np
xs2pp rbp phi1b vref vdd sg13_lv_pmos w=8u l=0.13u $ pmos half
xs3np rtp phi2 sensep vss sg13_lv_nmos w=4u l=0.13u $ cr onto the output in hold
xs3pp rtp phi2b sensep vdd sg13_lv_pmos w=8u l=0.13u $ pmos half
xs4np rbp phi2 vctrl vss sg13_lv_nmos w=4u l=0.13u $ cr onto vctrl in hold
xs4pp rbp phi2b vctrl vdd sg13_lv_pmos w=8u l=0.13u $ pmos half

xs1nn rtn phi1 vcm vss sg13_lv_nmos w=4u l=0.13u $ matches xs1np
xs1pn rtn phi1b vcm vdd sg13_lv_pmos w=8u l=0.13u $ pmos half
xs2nn rbn phi1 vref vss sg13_lv_nmos w=4u l=0.13u $ matches xs1np
xs2pn rbn phi1b vref vdd sg13_lv_pmos w=8u l=0.13u $ pmos half
xs3nn rtn phi2 sensen vss sg13_lv_nmos w=4u l=0.13u $ matches xs3np
xs3pn rtn phi2b sensen vdd sg13_lv_pmos w=8u l=0.13u $ pmos half
xs4nn rbn phi2 vctrl vss sg13_lv_nmos w=4u l=0.13u $ matches xs4np
xs4pn rbn phi2b vctrl vdd sg13_lv_pmos w=8u l=0.13u $ pmos half

.ends ota
