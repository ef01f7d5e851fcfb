ota_ac: hold-phase loop gain of the ota by tian's method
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

xota topn topp outp outn outp outn cm1 cm1 casp casn casp casn vbp vbn vbcm vcm phi1 phi1b phi2 phi2b vdd 0 ota

* adc load
xadcp outp 0 cap_cmim w=25.8u l=25.8u mm_ok=1
xadcn outn 0 cap_cmim w=25.8u l=25.8u mm_ok=1

* loop break, differential or common-mode injection
vzp fp outp dc 0 ac 0
vzn fn outn dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

* flip switches
rflp fp botp 400
rfln fn botn 400
xwbp botp 0 cparasitic c=50f
xwbn botn 0 cparasitic c=50f

* sampling capacitors, top plate on the ota input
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

* top-plate switch and wiring
xwtp topp 0 cparasitic c=150f
xwtn topn 0 cparasitic c=150f

* dc servos, bench only
* top plates and the cmfb control node touch only capacitors in hold, so their dc is
* set here through 1e15 h, which leaves every frequency of the sweep untouched.
* the control node takes the sc-cmfb steady state vctrl = vref + vocm - vcm.
etopp etopp 0 vol='v(vcmi) + (v(outp) - v(outn) - vd)/2'
etopn etopn 0 vol='v(vcmi) - (v(outp) - v(outn) - vd)/2'
ltopp topp etopp 1e15
ltopn topn etopn 1e15
ectrl ectrl 0 vol='v(xota.vref) + (v(outp) + v(outn))/2 - v(vcm)'
lctrl xota.vctrl ectrl 1e15

.control
* differential, voltage injection
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 40 10 10e9
let va1 = v(outp) - v(outn)
let vb1 = v(fp) - v(fn)
let aota = (v(outp) - v(outn)) / (v(topn) - v(topp))
let beta = (v(topn) - v(topp)) / (v(botn) - v(botp))

* differential, current injection
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 10 10e9
let ir2 = -(ac2.i(vzp) - ac2.i(vzn))
let tv = -ac1.va1 / ac1.vb1
let ti = -(ir2 - 1) / ir2
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)

let gdc = db(ac1.aota)
let gain_db = gdc[0]
let bmag = mag(ac1.beta)
meas ac beta_lf find bmag at = 10e6
meas ac ugf_hz when tdm_db = 0
meas ac ph_ugf find tdm_ph at = ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + ph_ugf
echo "gain_db = $&gain_db"
echo "beta = $&beta_lf"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* gain with each output 0.25 v off the common mode, both signs
alterparam vd = 0.5
reset
alter vzp ac = 0.5
alter vzn ac = -0.5
ac lin 1 1k 1k
let gup = db((v(outp) - v(outn)) / (v(topn) - v(topp)))
alterparam vd = -0.5
reset
alter vzp ac = 0.5
alter vzn ac = -0.5
ac lin 1 1k 1k
let gdn = db((v(outp) - v(outn)) / (v(topn) - v(topp)))
let gain_end_db = (ac3.gup + gdn - abs(ac3.gup - gdn)) / 2
echo "gain_end_db = $&gain_end_db"
.endc
.end
