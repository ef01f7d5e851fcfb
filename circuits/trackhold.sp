.subckt trackhold inp inn outp outn clk vcm vdd vss

* clocks and bias
xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss clkgen
xbias vbp vbn vbcm vcmi vdd vss bias

* sampling network
xsw inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd vss swpair
xswt inp inn phi1 phi1b cbbotp cbbotn serp sern dnp dnn vdd vss swtiming
xhold botp botn topp topn outp outn vcmi phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss holdsw

* hold amplifier: topp feeds the inverting input, so outp follows inp; the cmfb senses
* the output nets through its own pins, the first-stage common-mode loop closes through
* cm1 and the booster loops through casp and casn, all of which the loop bench opens
xota topn topp outp outn outp outn cm1 cm1 casp casn casp casn vbp vbn vbcm vcm phi1 phi1b phi2 phi2b vdd vss ota

* wiring between blocks
xwtp topp vss cparasitic c=15f
xwtn topn vss cparasitic c=15f
xwbp botp vss cparasitic c=20f
xwbn botn vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwp1 phi1 vss cparasitic c=30f
xwp1b phi1b vss cparasitic c=30f
xwp2 phi2 vss cparasitic c=30f
xwp2b phi2b vss cparasitic c=30f
xwvi vcmi vss cparasitic c=10f

* sampling edge, clkgen to the top-plate switches beside the array, about 200 um
xwp1e phi1e vss cparasitic c=20f
xwp1eb phi1eb vss cparasitic c=20f

* boost timing, swtiming abutting the drawn pair, under 100 um each
xwcbp cbbotp vss cparasitic c=15f
xwcbn cbbotn vss cparasitic c=15f
xwsp serp vss cparasitic c=8f
xwsn sern vss cparasitic c=8f
xwdp dnp vss cparasitic c=8f
xwdn dnn vss cparasitic c=8f

* inputs, pad side to the switch and its transmission gates
xwip inp vss cparasitic c=25f
xwin inn vss cparasitic c=25f

* bias lines across the amplifier, about 300 um
xwvbp vbp vss cparasitic c=30f
xwvbn vbn vss cparasitic c=30f
xwvbc vbcm vss cparasitic c=30f
xwvcm vcm vss cparasitic c=30f
.ends trackhold
