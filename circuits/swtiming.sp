.subckt swtiming inp inn phi1 phi1b cbbotp cbbotn serp sern dnp dnn vdd vss

* sequencing chain
* every delay comes from a capacitor rather than a chain of long-channel inverters. a stage loaded
* only by the next gate couples its input edge through its channel capacitance and overshot the
* rails by up to 0.25 v. nodes that drive the upper device of a stack carry a capacitor as well,
* because the stack node bootstraps them when the output swings.
xc1n c1 phi1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fast first stage
xc1p c1 phi1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ fast first stage
xc1c c1 vss cap_cmim w=2.83u l=2.83u mm_ok=1 $ 12 fF against the phi1b edge
xc4n c4 c1 vss vss sg13_lv_nmos w=0.45u l=0.5u ng=1 $ sets the track gate delay with xc4c; at 0.3u the boost was up only 6.3 ns into track at ss_hot
xc4p c4 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ resets c4 in hold
xc4c c4 vss cap_cmim w=6u l=6u mm_ok=1 $ 54 fF, large against the 1 fF gate-drain of xc4n
xc5n c5 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ squares the ramp
xc5p c5 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ squares the ramp
xc5c c5 vss cap_cmim w=5.66u l=5.66u mm_ok=1 $ 48 fF against bootstrap from xtkna, 24 fF left c5 27 mV over vdd at ff_cold

* input transmission gate enable, late on and early off
* in both nand gates the clock drives the lower device, so the stack node is never left floating
* at ground while the device above it turns off.
xtkna trkn c5 trkx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nand, small to limit bootstrap of c5
xtknb trkx phi1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ nand; at 1u the phi1 fall kicked trkx 31 mV below ground
xtkpa trkn phi1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand pull-up
xtkpb trkn c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand pull-up
xtknc trkn vss cap_cmim w=2u l=2u mm_ok=1 $ 6 fF against the phi1 edge
xtan trka trkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load
xtap trka trkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ light load
xtac trka vss cap_cmim w=2.83u l=2.83u mm_ok=1 $ 12 fF, keeps the fast rise of trkn from lifting trka over vdd
xtbn trkb trka vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 $ weak, ramps the boost over about 1 ns
xtbp trkb trka vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ opens the pmos halves first, small to limit feedthrough
xtcn trkc trka vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slow fall, so xtrn couples little into trk
xtcp trkc trka vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ light load
xtrn trk trkc vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ fast turn-off of the nmos halves, sets the gate-off time at ss_cold
xtrp trk trkc vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ weak, ramps the boost over about 1 ns
xtrc trk vss cap_cmim w=4.83u l=4.83u mm_ok=1 $ 35 fF against the trkc edge, also slows the boost at ff

* bottom plate clamp
* the clamp is the inverse of trk and lets go of the plate only once the input gate conducts.
* a floating plate took the clamp's channel charge and went 60 mv below ground at ff_hot.
xcln clamp trk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives two clamp gates
xclp clamp trk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ drives two clamp gates

* series pmos release delay
xcd1n clampb clamp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ with xcd2c, lets the gate follow cb down first
xcd1p clampb clamp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ resets clampb in track
xcd1c clampb vss cap_cmim w=2u l=2u mm_ok=1 $ 6 fF against the clamp edge
xcd2n clampd clampb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ squares the ramp
xcd2p clampd clampb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ squares the ramp
xcd2c clampd vss cap_cmim w=3u l=3u mm_ok=1 $ 14 fF against bootstrap from xsena

* series pmos enable, on at once and off after the clamp
xsena en clampd senx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nand, small to limit bootstrap of clampd
xsenb senx phi1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand, stacked pair doubled
xsepa en phi1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand pull-up
xsepb en clampd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand pull-up
xenn enb en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ holds enb low while serp falls through the xsgpp gates
xenp enb en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ holds enb while serp swings
xenc enb vss cap_cmim w=6.32u l=6.32u mm_ok=1 $ 60 fF, the wider xsgpp gates kick enb below ground when serp falls
xenxc en vss cap_cmim w=4.47u l=4.47u mm_ok=1 $ 30 fF against the serp swing

* gate pull-down enable, off at once and on well after the series pmos opens
xed1n enx en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ releases the pull-down at once
xed1p enx en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the delay with xed1c, over 200 ps at ff_hot
xed1c enx vss cap_cmim w=2.2u l=2.2u mm_ok=1 $ 7 fF
xed2n end enx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ squares the ramp
xed2p end enx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ squares the ramp
xed2c end vss cap_cmim w=6.32u l=6.32u mm_ok=1 $ 60 fF against bootstrap from xpdpb
xpdna pd phi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor, off before the gate starts to charge
xpdnb pd end vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor
xpdpa pdx phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor, stacked pair doubled
xpdpb pd end pdx vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nor, stacked pair doubled
xpdxc pdx vss cap_cmim w=4u l=4u mm_ok=1 $ 24 fF, holds the stack node when phi1 rises

* p side drivers
xsup serp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ opens the series pmos
xsgnp serp en cbbotp vss sg13_lv_nmos w=1.2u l=0.3u ng=1 $ weak, keeps the series pmos from outrunning cb; four times 0.3u for the wire load
xsgpp serp enb cbbotp vdd sg13_lv_pmos w=2.4u l=0.3u ng=1 $ as xsgnp
xtgnp cbbotp trk inp vss sg13_lv_nmos w=12u l=0.13u ng=6 $ boost lag about 5 mV at mid-rail, ss_cold
xtgpp cbbotp trkb inp vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ boost lag about 5 mV at mid-rail, ss_cold
xgbp cbbotp clamp vss vss sg13_lv_nmos w=16u l=0.13u ng=8 $ sinks the charge that the gate returns to cb at the end of track; 10u let the plate dip 28 mV below ground at ff
xdnp dnp pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches the cascode
xdpp dnp pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ holds the cascode source at vdd in track

* n side drivers
xsun sern en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ opens the series pmos
xsgnn sern en cbbotn vss sg13_lv_nmos w=1.2u l=0.3u ng=1 $ weak, keeps the series pmos from outrunning cb; four times 0.3u for the wire load
xsgpn sern enb cbbotn vdd sg13_lv_pmos w=2.4u l=0.3u ng=1 $ as xsgnn
xtgnn cbbotn trk inn vss sg13_lv_nmos w=12u l=0.13u ng=6 $ boost lag about 5 mV at mid-rail, ss_cold
xtgpn cbbotn trkb inn vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ boost lag about 5 mV at mid-rail, ss_cold
xgbn cbbotn clamp vss vss sg13_lv_nmos w=16u l=0.13u ng=8 $ as xgbp
xdnn dnn pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches the cascode
xdpn dnn pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ holds the cascode source at vdd in track

* wiring to both switches
xwtrk trk vss cparasitic c=10f
xwtrkb trkb vss cparasitic c=10f
xwcl clamp vss cparasitic c=10f
xwen en vss cparasitic c=10f
xwenb enb vss cparasitic c=10f
xwpd pd vss cparasitic c=10f

.ends swtiming
