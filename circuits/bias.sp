* beta-multiplier bias with start-up, cmfb reference and input common-mode replica

.subckt bias vbp vbn vbcm vcmi vdd vss

* beta multiplier, 10 uA a branch at tt
* the core current is close to ptat, so its resistor is rsil (tc1 +3100 ppm/K) rather than
* rppd; the current then holds within a few percent from -20 to 85 C.
* vbp output: mirrored by the unit sg13_lv_pmos w=4u l=0.5u at 10 uA (ota tail is 28 units)
* vbn output: mirrored by the unit sg13_lv_nmos w=16u l=2u ng=2 at 10 uA with its drain
* near vbn; the copy reads about 25 % more with its drain near vdd
xpa vbn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u $ pmos unit
xpb vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u $ pmos unit, diode
xna vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=2 $ nmos unit, weak inversion
xnb vbp vbn rs vss sg13_lv_nmos w=64u l=2u ng=8 $ 4 units
xr rs vss vss rsil w=0.5u l=485u $ 7 kohm sets 10 uA

* start-up, off once vbn is up
xsup st vss vdd vdd sg13_lv_pmos w=0.15u l=20u $ weak pull-up, 0.3 uA after start
xsdn st vbn vss vss sg13_lv_nmos w=4u l=0.5u $ holds st near 0 V once started
xskick vbp st vss vss sg13_lv_nmos w=0.5u l=0.5u $ pulls vbp down until the loop runs

* vbcm output: gate of the ota load finger sg13_lv_pmos w=4.5u l=1u at 10 uA
* each device is a 2 x 2 series-parallel stack, four times the area at the same current
xbcn1a vbcm vbn bcn1 vss sg13_lv_nmos w=13u l=2u ng=2 $ narrower than a unit; 13u because a stack lacks the drain gain of one device 0.45 V above vbn
xbcn1b bcn1 vbn vss vss sg13_lv_nmos w=13u l=2u ng=2 $ series half
xbcn2a vbcm vbn bcn2 vss sg13_lv_nmos w=13u l=2u ng=2 $ second stack
xbcn2b bcn2 vbn vss vss sg13_lv_nmos w=13u l=2u ng=2 $ series half
xbcp1a bcp1 vbcm vdd vdd sg13_lv_pmos w=4.5u l=1u $ one ota load finger
xbcp1b vbcm vbcm bcp1 vdd sg13_lv_pmos w=4.5u l=1u $ series half
xbcp2a bcp2 vbcm vdd vdd sg13_lv_pmos w=4.5u l=1u $ second stack
xbcp2b vbcm vbcm bcp2 vdd sg13_lv_pmos w=4.5u l=1u $ series half
* The output loads' gates couple to vdd, so without this capacitor vbcm follows the supply ramp
* and the loads stay off until the bias has slewed their gates down, well after the drivers conduct.
xbcc vbcm vss cap_cmim w=36.51u l=36.51u mm_ok=1 $ 2 pF, keeps the output loads conducting through the supply ramp

* vcmi output: replica of the ota input pair at its current density, 20 uA
* the resistor drop is the headroom that the ota tail keeps, so vcmi moves with vdd and the
* pmos threshold.
xcmr vdd cs vss rppd w=1u l=38u $ 10 kohm, 0.25 V drop
xcmp vcmi vcmi cs cs sg13_lv_pmos w=12.8u l=0.4u ng=2 $ pair density at 20 uA
xcmn1 vcmi vbn vss vss sg13_lv_nmos w=16u l=2u ng=2 $ nmos unit
xcmn2 vcmi vbn vss vss sg13_lv_nmos w=16u l=2u ng=2 $ nmos unit
* the top plates dump their charge on vcmi at the start of track, and the part of it that is even
* in the input is still there at the sampling instant, where the top-plate switches turn it into
* hd3; at ss_hot 2, 4, 8, 12 and 16 pF gave 63.8, 67.6, 72.8, 76.4 and 78.5 dB of sfdr
xcmc vcmi vss cap_cmim w=103.3u l=103.3u mm_ok=1 $ 16 pF, see above

.ends bias
