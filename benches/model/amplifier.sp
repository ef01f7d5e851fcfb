amplifier: hold-phase gain against output and loop unity-gain frequency
.param vd=0

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 100
xbias vbp vbn vbcm vcmi vdd 0 bias

* hold state
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

xota topn topp outp outn outp outn cm1 cm1 vbp vbn vbcm vcm phi1 phi1b phi2 phi2b vdd 0 ota

* adc load
xadcp outp 0 cap_cmim w=25.8u l=25.8u mm_ok=1
xadcn outn 0 cap_cmim w=25.8u l=25.8u mm_ok=1

* loop break, for voltage and current injection
vzp fp outp dc 0 ac 0
vzn fn outn dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

* flip switches and sampling capacitors, as in the ota's own loop bench
rflp fp botp 400
rfln fn botn 400
xwbp botp 0 cparasitic c=50f
xwbn botn 0 cparasitic c=50f
xcsp1 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp2 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp3 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp4 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp5 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp6 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp7 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp8 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp9 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp10 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp11 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsp12 topp botp cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn1 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn2 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn3 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn4 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn5 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn6 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn7 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn8 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn9 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn10 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn11 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xcsn12 topn botn cap_cmim w=12.9u l=12.9u mm_ok=1
xwtp topp 0 cparasitic c=150f
xwtn topn 0 cparasitic c=150f

* dc servos, bench only
* The top plates and the cmfb control node touch only capacitors in hold. Their dc is set here
* through 1e15 H, which leaves every frequency of the sweeps untouched, and the output difference
* is servoed to vd.
etopp etopp 0 vol='v(vcmi) + (v(outp) - v(outn) - vd)/2'
etopn etopn 0 vol='v(vcmi) - (v(outp) - v(outn) - vd)/2'
ltopp topp etopp 1e15
ltopn topn etopn 1e15
ectrl ectrl 0 vol='v(xota.vref) + (v(outp) + v(outn))/2 - v(vcm)'
lctrl xota.vctrl ectrl 1e15

.control
* loop gain at mid-scale, tian's two injections
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 40 10 10e9
let va = v(outp) - v(outn)
let vb = v(fp) - v(fn)
let beta = (v(topn) - v(topp)) / (v(botn) - v(botp))
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 10 10e9
let ir = -(i(vzp) - i(vzn))
let tv = -ac1.va / ac1.vb
let ti = -(ir - 1) / ir
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let ratio = mag(ac1.beta)
meas ac ugf_hz when loop_db = 0
meas ac beta_mid find ratio at = 10e6
echo "ugf $&ugf_hz" > amplifier.txt
echo "beta $&beta_mid" >> amplifier.txt

* small-signal gain with the output difference at each level
foreach level -0.6 -0.45 -0.3 -0.15 0 0.15 0.3 0.45 0.6
  alterparam vd = $level
  reset
  op
  let out = v(outp) - v(outn)
  set level = "$&out"
  alter izp ac = 0
  alter izn ac = 0
  alter vzp ac = 0.5
  alter vzn ac = -0.5
  ac lin 1 1k 1k
  let gain = mag((v(outp) - v(outn)) / (v(topn) - v(topp)))
  echo "gain $level $&gain" >> amplifier.txt
end
.endc
.end
