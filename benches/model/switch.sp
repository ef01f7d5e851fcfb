switch: the sampling network in track, with the amplifier left out
.include circuits/trackhold.sp

.param fs=10meg tramp=200n tclock=0.5u
.param fin={31*fs/64}

* supply and clock
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vclk clksrc 0 pulse(0 {vdd} {tclock} 200p 200p {0.5/fs-200p} {1/fs})
rclk clksrc clk 50

* full-scale differential sine through 50 ohm, as in the sfdr bench
vinpcm inpcm 0 pwl(0 0 {tramp} 0.6)
vinpac inpsrc inpcm sin(0 0.25 {fin} {tramp})
rinp inpsrc inp 50
vinncm inncm 0 pwl(0 0 {tramp} 0.6)
vinnac innsrc inncm sin(0 -0.25 {fin} {tramp})
rinn innsrc inn 50

* current into each sampling switch and out of each top plate
vswp inp swinp 0
vswn inn swinn 0
vtopp topp holdp 0
vtopn topn holdn 0

* the amplifier's shorted outputs in track
vout outp 0 pwl(0 0 {tramp} 0.6)
vshort outn outp 0

xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 clkgen
xbias vbp vbn vbcm vcmi vdd 0 bias
xsw swinp swinn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd 0 swpair
xswt inp inn phi1 phi1b cbbotp cbbotn serp sern dnp dnn vdd 0 swtiming
xhold botp botn holdp holdn outp outn vcmi phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 holdsw

* a second top-plate switch pair, on in dc, for its resistance against vcmi
vdds vdds 0 {vdd}
vgnds gnds 0 0
vcms vcms 0 0.45
vtps tops vcms 1m
vtns tons vcms -1m
vbots bots 0 0.6
xtop bots bots tops tons bots bots vcms gnds vdds vdds gnds gnds vdds vdds gnds holdsw

.save v(inpsrc) v(innsrc) v(inp) v(inn) v(botp) v(botn) v(topp) v(topn) v(cbbotp) v(cbbotn) v(phi1) v(phi1e) v(phi2)
+ v(vcmi) i(vswp) i(vswn) i(vtopp) i(vtopn) i(vtps) i(vtns)
.control
set wr_singlescale
set wr_vecnames
* 84 samples: vcmi settles within 15 at ss_cold, and its law needs 64 after that
tran 0.1n 8.95u 0 0.5n uic
set filetype=binary
write switch.raw
dc vcms 0.3 0.6 0.005
let ron_top = 2m / (i(vtns) - i(vtps))
wrdata switch_top.txt ron_top
.endc
.end
