loop: hold-state loop gain of the differential and common-mode loops by Tian's method
* The loop is opened between the OTA outputs (drvp, drvn) and the output nets, so the
* top level is built here from its blocks; tests keep it equal to circuits/trackhold.sp.

.param tramp=200n tclock=0.5u

* supply, common mode and clock; the clock is low at DC, which is the hold state
* The clock stops after twelve pulses, so the +0.5 V state is read from a hold that has settled.
* After a full-scale flip the output common mode still moves by about 2 mV/ns at the end of a
* 47 ns hold, and no operating point can reproduce a state that is still moving.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vvcm vcmsrc 0 dc 0.6 pwl(0 0 {tramp} 0.6)
rvcm vcmsrc vcm 100
vclk clksrc 0 dc 0 pulse(0 {vdd} {tclock} 200p 200p 49.8n 100n 12)
rclk clksrc clk 50

* mid-scale input for the first state, +0.5 V differential for the second
vinp inpsrc 0 dc 0.6 pwl(0 0 {tramp} 0.6 1.575u 0.6 1.576u 0.85)
rinp inpsrc inp 50
vinn innsrc 0 dc 0.6 pwl(0 0 {tramp} 0.6 1.575u 0.6 1.576u 0.35)
rinn innsrc inn 50

* adc load
xloadp outp 0 cap_cmim w=25.82u l=25.82u mm_ok=1
xloadn outn 0 cap_cmim w=25.82u l=25.82u mm_ok=1

* top level, opened at the ota outputs
xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 clkgen
xbias vbp vbn vbcm vcmi vdd 0 bias
xsw inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd 0 swpair
xswt inp inn phi1 phi1b cbbotp cbbotn serp sern dnp dnn vdd 0 swtiming
xhold botp botn topp topn outp outn vcmi phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 holdsw
xota topn topp drvp drvn outp outn cm1d cm1 bstp bstn casp casn vbp vbn vbcm vcm phi1 phi1b phi2 phi2b vdd 0 ota
xwtp topp 0 cparasitic c=15f
xwtn topn 0 cparasitic c=15f
xwbp botp 0 cparasitic c=20f
xwbn botn 0 cparasitic c=20f
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f
xwp1 phi1 0 cparasitic c=30f
xwp1b phi1b 0 cparasitic c=30f
xwp2 phi2 0 cparasitic c=30f
xwp2b phi2b 0 cparasitic c=30f
xwvi vcmi 0 cparasitic c=10f
xwp1e phi1e 0 cparasitic c=20f
xwp1eb phi1eb 0 cparasitic c=20f
xwcbp cbbotp 0 cparasitic c=15f
xwcbn cbbotn 0 cparasitic c=15f
xwsp serp 0 cparasitic c=8f
xwsn sern 0 cparasitic c=8f
xwdp dnp 0 cparasitic c=8f
xwdn dnn 0 cparasitic c=8f
xwip inp 0 cparasitic c=25f
xwin inn 0 cparasitic c=25f
xwvbp vbp 0 cparasitic c=30f
xwvbn vbn 0 cparasitic c=30f
xwvbc vbcm 0 cparasitic c=30f
xwvcm vcm 0 cparasitic c=30f

* tian probes: series voltage from driver to load, current into the load side
vprbp outp drvp dc 0 ac 0
vprbn outn drvn dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0
* and in the first-stage common-mode loop, from the mirror master (cm1d) to the load gates (cm1)
vprbc cm1 cm1d dc 0 ac 0
iprbc 0 cm1 dc 0 ac 0
* and in each booster loop, from the booster's output (bstp, bstn) to its cascode's gate (casp, casn)
vprbbp casp bstp dc 0 ac 0
iprbbp 0 casp dc 0 ac 0
vprbbn casn bstn dc 0 ac 0
iprbbn 0 casn dc 0 ac 0

* holders for the nodes that only capacitors and open switches reach in hold; open in the
* transient, 1 kohm for the operating point, so gate and junction leakage cannot pull the held
* values, and 1 Gohm for the small-signal analyses. The top plates are held at their transient
* common mode, and their difference follows the output difference from its transient value; the
* CMFB control node moves four times the output common mode from its transient value. The
* amplifier so gets DC paths that close its loops, instead of fixed inputs that its gain would
* multiply.
vhtp htpc 0 dc 0.45
bhtp htp 0 v = v(htpc) + 0.5*(v(outp) - v(outn) - v(hodc))
rhtp topp htp 1e15 ac=1g noisy=0
vhtn htnc 0 dc 0.45
bhtn htn 0 v = v(htnc) - 0.5*(v(outp) - v(outn) - v(hodc))
vhod hodc 0 dc 0
rhtn topn htn 1e15 ac=1g noisy=0
vhvc hvcc 0 dc 0.75
bhvc hvc 0 v = v(hvcc) + 4*(0.5*(v(outp) + v(outn)) - v(hocm))
vhoc hocm 0 dc 0.6
rhvc xota.vctrl hvc 1e15 ac=1g noisy=0

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1.9u 0 1n uic
alter rhtp resistance = 1k
alter rhtn resistance = 1k
alter rhvc resistance = 1k
meas tran supply find v(vdd) at=1.595u

* the sources keep their final values for the operating points; these start from a transient
* ramp of their own (optran) where gmin and source stepping fail, as on the whole circuit at ss_cold
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vvcm[pwl] = [ 0 0.6 1 0.6 ]
alter @vinp[pwl] = [ 0 0.6 1 0.6 ]
alter @vinn[pwl] = [ 0 0.6 1 0.6 ]
optran 1 1 1 1n 2u 0

meas tran tp1 find v(topp) at=1.595u
meas tran tn1 find v(topn) at=1.595u
meas tran vc1 find v(xota.vctrl) at=1.595u
meas tran op1 find v(outp) at=1.595u
meas tran on1 find v(outn) at=1.595u
meas tran tp2 find v(topp) at=1.895u
meas tran tn2 find v(topn) at=1.895u
meas tran vc2 find v(xota.vctrl) at=1.895u
meas tran op2 find v(outp) at=1.895u
meas tran on2 find v(outn) at=1.895u

foreach state 1 2
  if $state = 1
    alter vhtp dc = tran1.tp1
    alter vhtn dc = tran1.tn1
    alter vhod dc = tran1.op1 - tran1.on1
    alter vhoc dc = (tran1.op1 + tran1.on1) / 2
    alter vhvc dc = tran1.vc1
    let tranp = tran1.op1
    let trann = tran1.on1
  else
    alter vhtp dc = tran1.tp2
    alter vhtn dc = tran1.tn2
    alter vhod dc = tran1.op2 - tran1.on2
    alter vhoc dc = (tran1.op2 + tran1.on2) / 2
    alter vhvc dc = tran1.vc2
    let tranp = tran1.op2
    let trann = tran1.on2
  end
  echo "tran $&tranp $&trann" > loop_state{$state}.txt
  op
  echo "op $&v(outp) $&v(outn)" >> loop_state{$state}.txt
  * the top-plate holder closes a unity loop at DC, so its transfer gives the amplifier gain
  tf v(outp,outn) vhtp
  echo "tf $&transfer_function" >> loop_state{$state}.txt

  * differential injection
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = 1
  alter @vprbn[acphase] = 180
  ac dec 20 1k 10g
  wrdata loop_state{$state}_dm_v.txt v(drvp) v(drvn) v(outp) v(outn) v(topp) v(topn)
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = 1
  alter @iprbn[acphase] = 180
  ac dec 20 1k 10g
  wrdata loop_state{$state}_dm_i.txt i(vprbp) i(vprbn)

  * common-mode injection
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
  alter @iprbn[acphase] = 0
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = 1
  alter @vprbn[acphase] = 0
  ac dec 20 1k 10g
  wrdata loop_state{$state}_cm_v.txt v(drvp) v(drvn) v(outp) v(outn)
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = 1
  ac dec 20 1k 10g
  wrdata loop_state{$state}_cm_i.txt i(vprbp) i(vprbn)
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0

  * first-stage common-mode loop
  alter @vprbc[acmag] = 1
  ac dec 20 1k 10g
  wrdata loop_state{$state}_cm1_v.txt v(cm1d) v(cm1)
  alter @vprbc[acmag] = 0
  alter @iprbc[acmag] = 1
  ac dec 20 1k 10g
  wrdata loop_state{$state}_cm1_i.txt i(vprbc)
  alter @iprbc[acmag] = 0

  * booster loops
  alter @vprbbp[acmag] = 1
  ac dec 20 1k 10g
  wrdata loop_state{$state}_boostp_v.txt v(bstp) v(casp)
  alter @vprbbp[acmag] = 0
  alter @iprbbp[acmag] = 1
  ac dec 20 1k 10g
  wrdata loop_state{$state}_boostp_i.txt i(vprbbp)
  alter @iprbbp[acmag] = 0
  alter @vprbbn[acmag] = 1
  ac dec 20 1k 10g
  wrdata loop_state{$state}_boostn_v.txt v(bstn) v(casn)
  alter @vprbbn[acmag] = 0
  alter @iprbbn[acmag] = 1
  ac dec 20 1k 10g
  wrdata loop_state{$state}_boostn_i.txt i(vprbbn)
  alter @iprbbn[acmag] = 0
end

* amplifier gain across the swing: the mid-scale state, with the holder moving the output difference
* The holder closes a unity loop, so the output follows vhod to within 1/A of it.
alter vhtp dc = tran1.tp1
alter vhtn dc = tran1.tn1
alter vhoc dc = (tran1.op1 + tran1.on1) / 2
alter vhvc dc = tran1.vc1
echo "levels" > loop_levels.txt
foreach target -0.5 -0.375 -0.25 -0.125 0 0.125 0.25 0.375 0.5
  alter vhod dc = $target
  op
  let out = v(outp) - v(outn)
  echo "op $target $&out" >> loop_levels.txt
  * vhod moves both top plates, in opposite directions; a source on one side alone would add the
  * common-mode loop's response, which a large output difference turns differential
  tf v(outp,outn) vhod
  let gain = transfer_function / (1 - transfer_function)
  echo "gain $&gain" >> loop_levels.txt
end
.endc
.end
