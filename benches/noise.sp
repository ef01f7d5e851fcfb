noise: sampled noise in track and amplifier noise in hold, integrated from .noise
.include circuits/trackhold.sp

.param tramp=200n tclock=0.5u

* supply, common mode and clock; the clock level at DC picks the state
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vvcm vcmsrc 0 dc 0.6 pwl(0 0 {tramp} 0.6)
rvcm vcmsrc vcm 100
vclk clksrc 0 dc 0 pulse(0 {vdd} {tclock} 200p 200p 49.8n 100n)
rclk clksrc clk 50

* mid-scale input
vinp inpsrc 0 dc 0.6 ac 1 pwl(0 0 {tramp} 0.6)
rinp inpsrc inp 50
vinn innsrc 0 dc 0.6 pwl(0 0 {tramp} 0.6)
rinn innsrc inn 50

* adc load
xloadp outp 0 cap_cmim w=25.82u l=25.82u mm_ok=1
xloadn outn 0 cap_cmim w=25.82u l=25.82u mm_ok=1

xdut inp inn outp outn clk vcm vdd 0 trackhold

* charge held on both sampling capacitors, differential
bsample sample 0 v = v(xdut.botp) - v(xdut.topp) - v(xdut.botn) + v(xdut.topn)

* holders for the nodes that only capacitors and open switches reach in one of the states; open
* in the transient, 1 kohm for the operating point, so gate and junction leakage cannot pull the
* held values, and 1 Gohm for the small-signal analyses. The top plates are held at their transient
* common mode, and their difference follows the output difference from its transient value; the
* CMFB control node moves four times the output common mode from its transient value. The
* amplifier so gets DC paths that close its loops, instead of fixed inputs that its gain would
* multiply.
vhtp htpc 0 dc 0.45
bhtp htp 0 v = v(htpc) + 0.5*(v(outp) - v(outn) - v(hodc))
rhtp xdut.topp htp 1e15 ac=1g noisy=0
vhtn htnc 0 dc 0.45
bhtn htn 0 v = v(htnc) - 0.5*(v(outp) - v(outn) - v(hodc))
vhod hodc 0 dc 0
rhtn xdut.topn htn 1e15 ac=1g noisy=0
vhvc hvcc 0 dc 0.75
bhvc hvc 0 v = v(hvcc) + 4*(0.5*(v(outp) + v(outn)) - v(hocm))
vhoc hocm 0 dc 0.6
rhvc xdut.xota.vctrl hvc 1e15 ac=1g noisy=0
vhbp hbp 0 dc 1.2
rhbp xdut.xsw.cbtopp hbp 1e15 ac=1g noisy=0
vhbn hbn 0 dc 1.2
rhbn xdut.xsw.cbtopn hbn 1e15 ac=1g noisy=0

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1.6u 0 1n uic
alter rhtp resistance = 1k
alter rhtn resistance = 1k
alter rhvc resistance = 1k
alter rhbp resistance = 1k
alter rhbn resistance = 1k
* track snapshot 40 ns after the clock rises, hold snapshot 5 ns before the next rise
meas tran supply find v(vdd) at=1.54u
meas tran tr_tp find v(xdut.topp) at=1.54u
meas tran tr_tn find v(xdut.topn) at=1.54u
meas tran tr_vc find v(xdut.xota.vctrl) at=1.54u
meas tran tr_bp find v(xdut.xsw.cbtopp) at=1.54u
meas tran tr_bn find v(xdut.xsw.cbtopn) at=1.54u
meas tran tr_op find v(outp) at=1.54u
meas tran tr_on find v(outn) at=1.54u
meas tran ho_tp find v(xdut.topp) at=1.595u
meas tran ho_tn find v(xdut.topn) at=1.595u
meas tran ho_vc find v(xdut.xota.vctrl) at=1.595u
meas tran ho_bp find v(xdut.xsw.cbtopp) at=1.595u
meas tran ho_bn find v(xdut.xsw.cbtopn) at=1.595u
meas tran ho_op find v(outp) at=1.595u
meas tran ho_on find v(outn) at=1.595u

* sources at their final values, and the clock at each state's level, for the operating points;
* these fall back on a transient ramp of their own (optran) where gmin and source stepping fail.
* A ramp alone does not settle with the boosted cascodes: at ff_hot it left the held common mode 30
* to 72 mV off the transient after 2 and 8 us.
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vvcm[pwl] = [ 0 0.6 1 0.6 ]
alter @vinp[pwl] = [ 0 0.6 1 0.6 ]
alter @vinn[pwl] = [ 0 0.6 1 0.6 ]
optran 1 1 1 1n 2u 0

* track: the clock high at DC
alter vclk dc = tran1.supply
alter @vclk[pulse] = [ $&supply $&supply 0 200p 200p 49.8n 100n ]
alter vhtp dc = tran1.tr_tp
alter vhtn dc = tran1.tr_tn
alter vhod dc = tran1.tr_op - tran1.tr_on
alter vhoc dc = (tran1.tr_op + tran1.tr_on) / 2
alter vhvc dc = tran1.tr_vc
alter vhbp dc = tran1.tr_bp
alter vhbn dc = tran1.tr_bn
let tranp = tran1.tr_op
let trann = tran1.tr_on
echo "tran $&tranp $&trann" > noise_track.txt
op
echo "op $&v(outp) $&v(outn)" >> noise_track.txt
noise v(sample) vinp dec 20 1k 100g
setplot noise1
wrdata noise_track_spectrum.txt onoise_spectrum
setplot noise2
echo "total $&onoise_total" >> noise_track.txt

* hold: the clock low at DC
alter vclk dc = 0
alter @vclk[pulse] = [ 0 0 0 200p 200p 49.8n 100n ]
alter vhtp dc = tran1.ho_tp
alter vhtn dc = tran1.ho_tn
alter vhod dc = tran1.ho_op - tran1.ho_on
alter vhoc dc = (tran1.ho_op + tran1.ho_on) / 2
alter vhvc dc = tran1.ho_vc
alter vhbp dc = tran1.ho_bp
alter vhbn dc = tran1.ho_bn
let tranp = tran1.ho_op
let trann = tran1.ho_on
echo "tran $&tranp $&trann" > noise_hold.txt
op
echo "op $&v(outp) $&v(outn)" >> noise_hold.txt
* a summary every point, so the integrated plot holds each noise source of each device
noise v(outp,outn) vinp dec 20 1k 100g 1
setplot noise3
wrdata noise_hold_spectrum.txt onoise_spectrum
setplot noise4
echo "total $&onoise_total" >> noise_hold.txt
print all > noise_hold_sources.txt
.endc
.end
