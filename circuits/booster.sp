* booster amplifier of a regulated cascode: senses the cascode source, drives its gate

.subckt booster sense ref out vbp vdd vss

* pmos input, wells on vdd
* The input sits at the load drain, near 0.2 V, so the pair must be pmos. Its wells stay on vdd:
* the body effect lifts the common source, which gives the output device room up to the highest
* cascode gate (0.64 V at ss_cold).
xtail common vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=4 $ 3.5 bias units, 35 uA; gm for a loop crossover above the main loop's at every corner
xref mirror ref common vdd sg13_lv_pmos w=16u l=1u ng=4 $ at 2u the loop crossed over below the main loop at ff_cold (73 against 91 MHz); 0.5u gave 0.7 dB less gain_min
xsense out sense common vdd sg13_lv_pmos w=16u l=1u ng=4 $ matches xref

* nmos mirror
xdiode mirror mirror vss vss sg13_lv_nmos w=4u l=2u $ long for output resistance; its vgs leaves xref 0.2 V
xsink out mirror vss vss sg13_lv_nmos w=4u l=2u $ matches xdiode

.ends booster
