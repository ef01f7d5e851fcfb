hold: full-scale steps of alternating sign through the whole circuit, for the slew rate
.include circuits/trackhold.sp

.param fs=10meg tramp=200n tclock=0.5u
.param tflip={tclock+0.75/fs}

* supply, common mode and clock
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcmsrc 0 pwl(0 0 {tramp} 0.6)
rvcm vcmsrc vcm 100
vclk clksrc 0 pulse(0 {vdd} {tclock} 200p 200p {0.5/fs-200p} {1/fs})
rclk clksrc clk 50

* the input flips sign in the middle of each hold, in 10 ns, so every hold starts a full-scale step
vinpcm inpcm 0 pwl(0 0 {tramp} 0.35)
vinpac inpsrc inpcm pulse(0 0.5 {tflip} 10n 10n {1/fs-10n} {2/fs})
rinp inpsrc inp 50
vinncm inncm 0 pwl(0 0 {tramp} 0.85)
vinnac innsrc inncm pulse(0 -0.5 {tflip} 10n 10n {1/fs-10n} {2/fs})
rinn innsrc inn 50

* adc load
xloadp outp 0 cap_cmim w=25.82u l=25.82u mm_ok=1
xloadn outn 0 cap_cmim w=25.82u l=25.82u mm_ok=1

xdut inp inn outp outn clk vcm vdd 0 trackhold

.save v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
.tran 0.1n 1.65u 0 0.5n uic
.control
run
set filetype=binary
write hold.raw
.endc
.end
