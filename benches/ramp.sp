ramp: power-up on a 200 ns and a 1 us supply ramp, read from t = 0
.include circuits/trackhold.sp

.param tramp=200n
.param tclock={tramp+300n}

* supply, common mode and clock; the clock starts once the supply is up
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcmsrc 0 pwl(0 0 {tramp} 0.6)
rvcm vcmsrc vcm 100
vclk clksrc 0 pulse(0 {vdd} {tclock} 200p 200p 49.8n 100n)
rclk clksrc clk 50

* mid-scale input, ramped with the supply
vinp inpsrc 0 pwl(0 0 {tramp} 0.6)
rinp inpsrc inp 50
vinn innsrc 0 pwl(0 0 {tramp} 0.6)
rinn innsrc inn 50

* adc load
xloadp outp 0 cap_cmim w=25.82u l=25.82u mm_ok=1
xloadn outn 0 cap_cmim w=25.82u l=25.82u mm_ok=1

xdut inp inn outp outn clk vcm vdd 0 trackhold

* junction replicas of the charging pmos
* The drawn charging PMOS has its drain diffusion on vdd (0.68 um2, 4.68 um) and its n-well on
* Cb's top plate. Each replica carries that diffusion alone, with gate, source and drain at ground
* and its well driven to the top plate's voltage against vdd, so its bulk current is the kit's
* junction current along the real waveform, at the corner's temperature.
ejbp jbp 0 vol='v(xdut.xsw.cbtopp) - v(vdd)'
vjbp jbp jbpw 0
xjdp 0 0 0 jbpw sg13_lv_pmos w=2u l=0.13u ad=0.68p pd=4.68u as=1e-18 ps=0
ejbn jbn 0 vol='v(xdut.xsw.cbtopn) - v(vdd)'
vjbn jbn jbnw 0
xjdn 0 0 0 jbnw sg13_lv_pmos w=2u l=0.13u ad=0.68p pd=4.68u as=1e-18 ps=0

.control
set filetype=binary
tran 0.1n 0.8u 0 0.5n uic
write ramp_fast.raw
alterparam tramp=1u
reset
tran 0.1n 1.6u 0 0.5n uic
write ramp_slow.raw
.endc
.end
