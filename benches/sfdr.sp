sfdr: 64 coherent samples of a full-scale sine at 31/64 fs
.include circuits/trackhold.sp

.param fs=10meg tramp=200n tclock=0.5u
.param fin={31*fs/64}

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

* the count starts at 2 us, after vcmi has settled from power-up (about 1.9 us at ss_cold); from
* 1.2 us the record read 2 to 3 dB high at the slow corners
.save v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.phi1e) v(xdut.phi2)
.tran 0.1n 8.43u 0 1n uic
.control
run
set filetype=binary
write sfdr.raw
.endc
.end
