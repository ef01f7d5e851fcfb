.subckt holdsw botp botn topp topn outp outn vcmi phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* top-plate switches to vcmi
xmtp topp phi1e vcmi vss sg13_lv_nmos w=16u l=0.13u ng=8 $ wide: its signal current through ron gave hd3 near -68 dbc at 4u; 12 fc of channel charge, common mode
xmtn topn phi1e vcmi vss sg13_lv_nmos w=16u l=0.13u ng=8 $ copy of xmtp, so the charge cancels as common mode

* flip-around gates
* The nmos runs at l=0.25u because its reverse short-channel effect makes it stronger there than at
* minimum length. The pmos well follows the output in hold to drop its body effect (on vdd it
* reads about 1.1 kohm at mid-rail at ss_cold). In track and in the gaps the well goes back to vdd,
* because the bottom plate then jumps with the input and forward-biased a well left on the shorted
* output by up to 0.75 V at ss_cold.
xmfpn botp phi2 outp vss sg13_lv_nmos w=64u l=0.25u ng=32 $ 200 ohm at 0.35 to 0.55 v, ss_cold
xmfpp botp phi2b outp wellp sg13_lv_pmos w=112u l=0.13u ng=56 $ 200 ohm at 0.55 to 0.85 v, ss_cold
xmfnn botn phi2 outn vss sg13_lv_nmos w=64u l=0.25u ng=32 $ copy of the p side
xmfnp botn phi2b outn welln sg13_lv_pmos w=112u l=0.13u ng=56 $ copy of the p side

* flip pmos well switches
xmhwp wellp phi2b outp vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ well to the output in hold, lags below 0.55 v where the nmos conducts
xmtwp wellp phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ well back to vdd in the gap
xmhwn welln phi2b outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ copy of the p side
xmtwn welln phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ copy of the p side

* output short in track
xmsn outp phi1 outn vss sg13_lv_nmos w=16u l=0.25u ng=8 $ about 1.3 kohm at 0.6 v, ss_cold, empties the differential capacitor within track
xmsp outp phi1b outn vdd sg13_lv_pmos w=32u l=0.13u ng=16 $ pmos half

* wire loads
xwbp botp vss cparasitic c=20f
xwbn botn vss cparasitic c=20f
xwop outp vss cparasitic c=15f
xwon outn vss cparasitic c=15f
xwwp wellp vss cparasitic c=80f $ well to substrate
xwwn welln vss cparasitic c=80f $ well to substrate

.ends holdsw
