ota_tran: hold-phase step response of the ota with the sc-cmfb clocked
.param per=100n
.param tr=200p

vdd vdd 0 {vdd}
vota vdd vdda 0
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 100
xbias vbp vbn vbcm vcmi vdd 0 bias

* track 0.5 ns to 47.5 ns, hold 49.5 ns to 97.5 ns
vphi1 phi1 0 pulse(0 {vdd} 0.3n {tr} {tr} 47n {per})
vphi1b phi1b 0 pulse({vdd} 0 0.3n {tr} {tr} 47n {per})
vphi2 phi2 0 pulse(0 {vdd} 49.3n {tr} {tr} 48n {per})
vphi2b phi2b 0 pulse({vdd} 0 49.3n {tr} {tr} 48n {per})

* input alternates between -0.5 v and +0.5 v differential each sample
vinp inps 0 pulse(0.35 0.85 0 {tr} {tr} {per} {2*per})
vinn inns 0 pulse(0.85 0.35 0 {tr} {tr} {per} {2*per})
rinp inps inp 50
rinn inns inn 50

xota topn topp outp outn outp outn cm1 cm1 casp casn casp casn vbp vbn vbcm vcm phi1 phi1b phi2 phi2b vdda 0 ota

xadcp outp 0 cap_cmim w=25.8u l=25.8u mm_ok=1
xadcn outn 0 cap_cmim w=25.8u l=25.8u mm_ok=1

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
xwbp botp 0 cparasitic c=50f
xwbn botn 0 cparasitic c=50f
xwtp topp 0 cparasitic c=150f
xwtn topn 0 cparasitic c=150f

* switches of the hold network, bench only
.model sw50 sw vt=0.6 vh=0 ron=50 roff=1e12
.model sw100 sw vt=0.6 vh=0 ron=100 roff=1e12
.model sw400 sw vt=0.6 vh=0 ron=400 roff=1e12
ssip inp botp phi1 0 sw100
ssin inn botn phi1 0 sw100
stpp topp vcmi phi1 0 sw50
stpn topn vcmi phi1 0 sw50
ssho outp outn phi1 0 sw100
sflp outp botp phi2 0 sw400
sfln outn botn phi2 0 sw400

.control
save v(outp) v(outn) i(vota)
tran 20p 3.1u 0 20p uic
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2

* last hold runs from 3049.5 ns to 3097.5 ns and starts from the track short
meas tran vfinal find vd at = 3097e-9
let tol = 1e-3 * abs(vfinal)
let err = abs(vd - vfinal)
let inhold = (time gt 3049.5e-9) * (time lt 3097e-9)
let late = time * inhold * (err gt tol)
let settle_ns = (vecmax(late) - 3049.5e-9) * 1e9

* per-side slew between 20 % and 80 % of the step
meas tran vp0 find v(outp) at = 3049e-9
meas tran vp1 find v(outp) at = 3097e-9
let vp20 = vp0 + 0.2 * (vp1 - vp0)
let vp80 = vp0 + 0.8 * (vp1 - vp0)
meas tran tp20 when v(outp) = vp20 cross = 1 from = 3049.5e-9
meas tran tp80 when v(outp) = vp80 cross = 1 from = 3049.5e-9
let slew_vus = 0.6 * abs(vp1 - vp0) / (tp80 - tp20) / 1e6

meas tran vocm find vc at = 3097e-9
let vocm_err_mv = (vocm - 0.6) * 1e3
meas tran iavg avg i(vota) from = 3000e-9 to = 3100e-9
let iota_ua = iavg * 1e6
echo "slew_vus = $&slew_vus"
echo "settle_ns = $&settle_ns"
echo "vocm_err_mv = $&vocm_err_mv"
echo "iota_ua = $&iota_ua"
.endc
.end
