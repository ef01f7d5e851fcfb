step: full-scale steps of alternating sign, each held for 200 ns
.include circuits/trackhold.sp

.param tramp=200n tclock=0.5u period=250n

* supply, common mode and clock: 50 ns of track, then 200 ns of hold
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcmsrc 0 pwl(0 0 {tramp} 0.6)
rvcm vcmsrc vcm 100
vclk clksrc 0 pulse(0 {vdd} {tclock} 200p 200p 49.8n {period})
rclk clksrc clk 50

* input flips sign in the middle of each hold, so every track starts with a full-scale jump.
* the flip takes 10 ns: a 1 ns edge couples through the off switch's drain-source wiring and
* leaves the held output 0.6 mV off for a few ns, which is feedthrough and not settling.
vinpcm inpcm 0 pwl(0 0 {tramp} 0.35)
vinpac inpsrc inpcm pulse(0 0.5 {tclock-100n} 10n 10n {period-10n} {2*period})
rinp inpsrc inp 50
vinncm inncm 0 pwl(0 0 {tramp} 0.85)
vinnac innsrc inncm pulse(0 -0.5 {tclock-100n} 10n 10n {period-10n} {2*period})
rinn innsrc inn 50

* adc load
xloadp outp 0 cap_cmim w=25.82u l=25.82u mm_ok=1
xloadn outn 0 cap_cmim w=25.82u l=25.82u mm_ok=1

xdut inp inn outp outn clk vcm vdd 0 trackhold

.tran 0.1n 2.76u 0 1n uic
.control
run
set filetype=binary
write step.raw
.endc
.end
