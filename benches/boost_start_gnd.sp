boost_start_gnd: both booster outputs held at ground through the first holds, then released
.include circuits/trackhold.sp

.param fs=10meg tramp=200n tclock=0.5u trelease=1.02u
.param fin={fs/32}

* supply, common mode and clock
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcmsrc 0 pwl(0 0 {tramp} 0.6)
rvcm vcmsrc vcm 100
vclk clksrc 0 pulse(0 {vdd} {tclock} 200p 200p {0.5/fs-200p} {1/fs})
rclk clksrc clk 50

* differential input, common mode ramped with the supply
vinpcm inpcm 0 pwl(0 0 {tramp} 0.6)
vinpac inpsrc inpcm sin(0 0.25 {fin} {tramp})
rinp inpsrc inp 50
vinncm inncm 0 pwl(0 0 {tramp} 0.6)
vinnac innsrc inncm sin(0 -0.25 {fin} {tramp})
rinn innsrc inn 50

* adc load
xloadp outp 0 cap_cmim w=25.82u l=25.82u mm_ok=1
xloadn outn 0 cap_cmim w=25.82u l=25.82u mm_ok=1

xdut inp inn outp outn clk vcm vdd 0 trackhold

* rail holders on the booster outputs, opened 1 ns after trelease
vhold hold 0 pwl(0 1 {trelease} 1 {trelease+1n} 0)
sholdp xdut.casp 0 hold 0 railhold
sholdn xdut.casn 0 hold 0 railhold
.model railhold sw vt=0.5 vh=0 ron=10 roff=1e12

.tran 0.1n 3.53u 0 1n uic
.control
run
set filetype=binary
write boost_start_gnd.raw
.endc
.end
