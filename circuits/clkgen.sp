.subckt clkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* input buffer
xmi0n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ min-size: one gate load on the bench clock
xmi0p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice n for equal edges
xmi1n ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u $ min-size
xmi1p ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice n
xci0 ckb vss cap_cmim w=2.6u l=2.6u mm_ok=1 $ 10 fF, the bench clock edge kicked the light buffer past the rails
xci1 ck vss cap_cmim w=2.6u l=2.6u mm_ok=1 $ 10 fF, as ckb

* nand latch, fed back from the driven clocks
* the fed-back clock is placed next to the output, so the clock input holds the stack
* node when the fed-back clock falls instead of letting it be kicked below ground
xmn1a n1 phi2b n1s vss sg13_lv_nmos w=1u l=0.13u $ stacked pair, twice the inverter n
xmn1b n1s ck vss vss sg13_lv_nmos w=1u l=0.13u $ stacked pair
xmn1c n1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the inverter p
xmn1d n1 phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the inverter p
xmn2a n2 phi1b n2s vss sg13_lv_nmos w=1u l=0.13u $ stacked pair
xmn2b n2s ckb vss vss sg13_lv_nmos w=1u l=0.13u $ stacked pair
xmn2c n2 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the inverter p
xmn2d n2 phi1b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the inverter p
xcn1 n1 vss cap_cmim w=2.83u l=2.83u mm_ok=1 $ 12 fF against the fed-back clock edges
xcn2 n2 vss cap_cmim w=2.83u l=2.83u mm_ok=1 $ 12 fF, as n1

* phi1 early delay
* the delays are poly-mim rc stages, because a long-channel inverter driven by a fast
* edge kicks its own drain about 0.3 v past the rail through its gate-drain charge
xr11 n1 rc11 vss rppd w=0.5u l=19u $ 10 kohm with 37.5 ff sets the early delay
xc11 rc11 vss cap_cmim w=5u l=5u mm_ok=1 $ also divides the squarer kick
xmd11n e1 rc11 vss vss sg13_lv_nmos w=2u l=0.13u $ sharp switch on the rc edge, also drives the phi1e nand
xmd11p e1 rc11 vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice n

* phi1 late delay
xr12 e1 rc12 vss rppd w=0.5u l=42u $ 22 kohm with 37.5 ff sets the phi1e lead
xc12 rc12 vss cap_cmim w=5u l=5u mm_ok=1 $ also divides the squarer kick
xmd12n d12 rc12 vss vss sg13_lv_nmos w=1.5u l=0.13u $ wide for a sharp switch on the rc edge
xmd12p d12 rc12 vdd vdd sg13_lv_pmos w=3u l=0.13u $ twice n
xmd13n l1 d12 vss vss sg13_lv_nmos w=1.5u l=0.13u $ drives the split below
xmd13p l1 d12 vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the split below

* phi1 and phi1b
xmp11n y11 l1 vss vss sg13_lv_nmos w=2u l=0.13u $ fanout of about 3 into the driver
xmp11p y11 l1 vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice n
xmp12n l1 vdd y12 vss sg13_lv_nmos w=2u l=0.13u $ pass gate matches the inverter delay
xmp12p l1 vss y12 vdd sg13_lv_pmos w=4u l=0.13u $ pass gate matches the inverter delay
xmp13n phi1 y11 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ 150 ff in under 300 ps at ss_cold
xmp13p phi1 y11 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ 150 ff in under 300 ps at ss_cold
xmp14n phi1b y12 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ as phi1
xmp14p phi1b y12 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as phi1

* phi1e: falls with the early tap, rises after phi1
xme1a x1 phi1 x1s vss sg13_lv_nmos w=2u l=0.13u $ stacked pair, phi1 on top as in the latch
xme1b x1s e1 vss vss sg13_lv_nmos w=2u l=0.13u $ stacked pair
xme1c x1 e1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ as the inverter p
xme1d x1 phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ as the inverter p
xcx1 x1 vss cap_cmim w=3.65u l=3.65u mm_ok=1 $ 20 fF against the phi1 edge
xme11n y13 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak, a slower y13 kicks phi1eb less
xme11p y13 x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice n
xcy13 y13 vss cap_cmim w=2u l=2u mm_ok=1 $ 6 fF against the x1 edge
xme12n x1 vdd y14 vss sg13_lv_nmos w=0.75u l=0.13u $ pass gate matches the inverter delay
xme12p x1 vss y14 vdd sg13_lv_pmos w=1.5u l=0.13u $ pass gate matches the inverter delay
xcy14 y14 vss cap_cmim w=2.83u l=2.83u mm_ok=1 $ 12 fF, as y13
xme13n phi1e y14 vss vss sg13_lv_nmos w=2u l=0.13u $ 40 ff
xme13p phi1e y14 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 40 ff
xme14n phi1eb y13 vss vss sg13_lv_nmos w=0.5u l=0.13u $ 10 ff
xme14p phi1eb y13 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 10 ff
xc1eb phi1eb vss cap_cmim w=2.6u l=2.6u mm_ok=1 $ 10 ff of its own, phi1eb may be left unloaded

* phi2 delay
xr21 n2 rc21 vss rppd w=0.5u l=30u $ 16 kohm with 37.5 ff, half the phi2 delay
xc21 rc21 vss cap_cmim w=5u l=5u mm_ok=1 $ also divides the squarer kick
xmd21n d21 rc21 vss vss sg13_lv_nmos w=1.5u l=0.13u $ wide for a sharp switch on the rc edge
xmd21p d21 rc21 vdd vdd sg13_lv_pmos w=3u l=0.13u $ twice n
xr22 d21 rc22 vss rppd w=0.5u l=30u $ 16 kohm with 37.5 ff, half the phi2 delay
xc22 rc22 vss cap_cmim w=5u l=5u mm_ok=1 $ also divides the squarer kick
xmd22n d22 rc22 vss vss sg13_lv_nmos w=1.5u l=0.13u $ wide for a sharp switch on the rc edge
xmd22p d22 rc22 vdd vdd sg13_lv_pmos w=3u l=0.13u $ twice n
xmd23n l2 d22 vss vss sg13_lv_nmos w=3u l=0.13u $ drives the split below
xmd23p l2 d22 vdd vdd sg13_lv_pmos w=6u l=0.13u $ drives the split below

* phi2 and phi2b
xmp21n y21 l2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 $ fanout of about 3 into the driver
xmp21p y21 l2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3 $ twice n
xmp22n l2 vdd y22 vss sg13_lv_nmos w=4.5u l=0.13u ng=3 $ pass gate matches the inverter delay
xmp22p l2 vss y22 vdd sg13_lv_pmos w=9u l=0.13u ng=3 $ pass gate matches the inverter delay
xmp23n phi2 y21 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 330 ff (flip gates and cmfb) in 300 ps at ss_cold
xmp23p phi2 y21 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ 330 ff (flip gates and cmfb) in 300 ps at ss_cold
xmp24n phi2b y22 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 370 ff, as phi2
xmp24p phi2b y22 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ 370 ff, as phi2

.ends clkgen
