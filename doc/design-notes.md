# Design notes

Failures met while the first cut was built, each with its cause and its fix. Block figures come from
the block benches in benches/blocks, run with `signoff sim` on the schematic.

## Boosted switch pair (swpair)

- The Cb bottom-plate clamp never turned on and the boost reached only 0.1 to 0.5 V. The clamp's
  net was named `gnd`, which ngspice takes as ground. The net is now `clamp`.
- The switch gate was never discharged in hold because the cascode's pins were in the wrong order
  (its gate on the middle node). The pin order was fixed.
- The clamp, built from two delay-chain taps, turned on only 65 ps after the input transmission gate
  opened. It is now a gate timed from `trk`, so the two cannot overlap.
- A strong transmission gate on the series PMOS gate pulled that gate down faster than the switch
  gate followed Cb's top plate, which put 1.37 V gate-drain on the series PMOS at ff_hot. The gate
  was made weak (0.5u/1u at l=0.3u).
- Cb's bottom plate dipped 0.09 to 0.15 V below ground at the start of track, when the gate charged
  from Cb. The clamp was enlarged to 6u and the series-gate transmission gate made weak.
- Charge injection from the input transmission gate at the end of track kicked Cb's bottom plate up
  by about 90 mV and gave 1.334 V gate-drain at ff_hot. The PMOS halves now open first, and both
  halves are 12u so their charge cancels.
- The gate lagged the input by 9 mV at mid-rail at ss_cold with a 2u/4u input transmission gate.
  It was grown to 12u/12u (4.7 mV in mid-track).
- The `trkb` driver overshot VDD by 36 mV with a 3u pull-up against a weak pull-down. The pull-up
  is now 1u.

- The delay chain of long-channel inverters overshot the rails by up to 0.25 V, because a stage
  loaded only by the next gate couples its input edge through its own channel capacitance. Every
  delay now comes from a cap_cmim on the node; nodes that drive the upper device of a stack carry a
  capacitor too, because the stack node bootstraps them when the output swings.
- The bottom-plate clamp, released before the input gate conducted, let the floating plate take the
  clamp's channel charge: 60 mV below ground at ff_hot. The clamp is now the inverse of `trk`, so it
  lets go only once the input gate conducts.

## Hold switches (holdsw) and clock generator (clkgen)

- The top-plate switches to vcmi (4u/0.13u, about 325 Ω at tt and 692 Ω at ss_cold) carry the
  sampled signal's current at the sampling instant, and their Ron against the signal gave HD3: the
  sfdr bench read 68.5 dB at tt and 49.8 dB at ss_cold. Doubling the boosted switch and Cb changed
  nothing, while 16u switches gave 85.8 dB on the sampled charge. They are now 16u (ng=8); their
  larger channel charge is common mode. The sfdr bench now reads 85.3 dB at tt and 75.5 dB at
  ss_cold (runs of 2026-12-25, schematic, no mismatch).
- With the flip-gate PMOS well on the output, the bottom plate jumps with the input in track and
  forward-biased that well by up to 0.75 V at ss_cold (junction_step). The well now follows the
  output only in hold (through a small PMOS on phi2b) and goes back to vdd on phi2's fall.
- The long-channel delay inverters of the clock generator kicked their own drains about 0.3 V past
  the rail through their gate-drain charge, which set the stress figure (1.505 V at tt on an internal
  delay node). The delays are now rppd-and-cap_cmim RC stages (37.5 fF), each squared by a fast
  inverter.
- In the NAND latch the fed-back clock sat below the bench clock in the stack, so its fall left the
  stack node floating and kicked it below ground. The inputs were swapped, and phi1eb got a 10 fF
  capacitor of its own so that it stays defined when left unloaded.

- The flip-around gate read 3.2 kΩ near 0.55 V at ss_cold (20u/40u at l=0.13u, PMOS well on vdd),
  with both halves in weak inversion and the PMOS under body effect. The PMOS well now sits on the
  output, the NMOS runs at l=0.25u (stronger than minimum length here, from the reverse short-channel
  effect), and the gate is 32u/56u: 346 Ω at ss_cold.
- clkgen_tran stopped at ss_cold with "timestep too small" in the latch's operating point. The bench
  now starts from a supply ramp with uic.
- A `>` inside a `.control` `let` is taken as output redirection, so the edge figure read 298 ps
  where the worst edge was 314 ps. The maximum is now taken as (a + b + |a − b|)/2.
- phi1e and phi1eb were skewed by 89 ps at ss_cold because the matching pass gate was too weak for
  the phi1e driver. The NAND and the pass gate were enlarged (12 ps).
- phi1b had a 314 ps edge at ss_cold with 3u/6u drivers, and phi2 a 282 ps edge once the real
  flip-gate load (220 fF) was counted. The drivers are now 5u/10u and 8u/16u.

## Amplifier (ota) and bias

- A plain two-stage amplifier reached only about 55 dB, because the NMOS intrinsic gain is 25 to 35
  here. The first stage became telescopic, with the PMOS cascode gate on vss.
- The local common-mode loop of the first stage was unstable with resistive sensing: R/2 and the
  driver gates put a pole at 2.6 MHz against a 74 MHz loop. It is now a small PMOS differential
  amplifier that sets the first-stage outputs to a driver replica (vref) and drives the NMOS loads.
- The amplifier railed in track and drew 1.5 mA with its outputs at 0.3 V, because the first stage
  runs open loop while the outputs are shorted. A phi1 transmission gate now shorts the first-stage
  outputs in track.
- A narrow PMOS cascode sat in triode (0.2 V across the pair). It was widened to 64u/1u with its bulk
  on vdd.
- A self-cascode bias for the NMOS cascodes tracked the wrong way and starved them at ff_hot or
  ss_cold. It is now a low-density diode (40u/0.5u).
- The beta multiplier first gave 21 µA and mirrors 30 % off (strong inversion, then DIBL in weak
  inversion at l=1u). The NMOS now run at l=2u on 7 kΩ of rppd, and the vbcm mirror was narrowed.
- The phase margin read 55° at tt with a 550 Ω zero resistor. It is now about 950 Ω.
- Slew and linear settling after a full-scale step took 43 ns at ss_cold. The tail went from 25 to 28
  bias units, the first-stage short in track was widened so that the held state clears within track,
  the NMOS cascodes and loads were widened so that they stay out of triode at ff_hot, and Cc went to
  3 pF: 25.2 ns at ss_cold (step bench, 2026-12-25, schematic).
- The beta multiplier's current is close to proportional to absolute temperature, which rppd's
  temperature coefficient did nothing to offset. The resistor is now rsil (+3100 ppm/K). The
  reference reads 8.4, 10.8 and 14.0 µA at ss_cold, tt and ff_hot (bias_op, 2026-12-25, schematic);
  those corners move process, resistor and temperature together, so the temperature effect alone
  was not measured.

## Noise: the first three attempts

The noise row (at most 150 µVrms at 85 °C) is missed at every corner. The hold-phase term dominates:
at tt it is 199 µV against 58 µV sampled. Its spectrum is flat near 9 nV/√Hz from 1 to 100 MHz and
still half that at 300 MHz, so most of it lies beyond the loop's unity gain, where the second stage
and the output capacitance set it. Attempts, each a noise bench run at tt (2026-12-25 unless said,
schematic):

1. Cc from 2.5 to 3 pF, with longer, lower-gm output loads (first session's second pass): 228 to
   207 µV.
2. A differential cap_cmim across the outputs, to widen the output capacitance for the
   differential mode: 0.5 pF gave 174 µV, 1 pF 158 µV, 2 pF 141 µV at tt but 153 µV at ff_hot,
   with settling at ss_cold from 25 to 36.5 ns and an operating point of the loop bench that gmin
   stepping no longer finds (the fallback found a state with no differential gain). Not kept.
3. The zero resistor: made noiseless (a bench-only check) it gives 191 µV, at half its value
   203 µV with the phase margin down to 51.5°, and with half the resistor and a second stage 1.5
   times wider 202 µV at 66.5°. Not kept.

The split of the hold-phase noise by source group and the redesign that followed are in the next
section.

## Hold-phase noise by source group

The noise bench runs the hold-state `.noise` with a summary at every point, so that ngspice's
integrated plot lists the output noise of every noise source of every device. The measurement adds
their powers by group and fails unless the groups add up to the hold-state total within 10 % in
power. The groups are the input pair (xinp, xinn), the first-stage loads (xldp, xldn), the second
stage (xdrp, xdrn, xlop, xlon), the zero resistors (xrzp, xrzn), the flip-around gates (xmfpn,
xmfpp, xmfnn, xmfnp) and the rest.

The per-device figures read before did not add up because of ngspice 45 itself. For OSDI devices
(the kit's PSP transistors and r3_cmc resistors) the integrated total that ngspice writes for each
device shares its memory cell with the first source's input-referred noise, because the noise state
is indexed with a row one entry too short. The input pair's device total reads 148 V where its own
sources give 60 µV. The sources themselves are right: on the first cut their powers add up to the
hold total within 1e-10, so the split reads the sources and skips the device totals. Every PSP
device also has two sources that are both called flicker, so a reader keyed by name would lose one.

Hold-state shares of the first cut in µV rms, at 85 °C (noise bench, 2026-12-25, extracted pair):

| group | ss_cold | tt | ff_hot |
|---|---|---|---|
| input pair | 77.7 | 85.2 | 96.4 |
| first-stage loads | 64.5 | 70.4 | 79.1 |
| second stage | 109.8 | 113.4 | 120.6 |
| zero resistors | 73.6 | 77.0 | 81.9 |
| flip-around gates | 62.3 | 60.9 | 62.9 |
| rest | 29.9 | 37.9 | 45.3 |
| hold total | 180.1 | 190.2 | 206.9 |

At tt the second stage splits into 90.0 µV from the PMOS loads and 68.9 µV from the NMOS drivers.
Both first-stage groups and the zero resistors are well above the in-band estimates of the plan
(about 85 µV for the whole first stage), because beyond the loop's crossover their noise currents
still reach the output through Cc, Rz and the second stage.

## Hold-phase noise redesign

One attempt, with the split above as its guide, brings the noise row under the limit at every
corner. The runs below are `signoff sim` runs of 2026-12-25 on the extracted pair, the noise bench
at 85 °C, the others at their corner's temperature.

| change | first cut | now |
|---|---|---|
| flip-around gates (xmfpn, xmfpp and their copies) | 32u/0.25u NMOS, 56u/0.13u PMOS, 346 Ω at ss_cold | 64u/0.25u, 112u/0.13u, 173 Ω at ss_cold (holdsw_ron) |
| flip well switches (xmhwp, xmtwp and copies) | 1u, well load 40 fF | 2u, for the doubled well (80 fF) |
| phi2 and phi2b drivers | 8u/16u, ng=4 | 12u/24u, ng=6, for 330 and 370 fF |
| differential output capacitance (xcdp, xcdn) | none | 2 × 1.25 pF across the outputs, 5 pF per side in the differential mode |
| second stage (xdrp, xlop and copies) | 22 fingers | 44 fingers of the same driver and load fingers |
| Miller capacitors (xccp, xccn) | 3 pF | 4.25 pF |
| zero resistors (xrzp, xrzn) | 969 Ω | 610 Ω |
| CMFB sense and refresh capacitors | 250 fF | 500 fF, with the load gate area |
| output short in track (xmsn, xmsp) | 4u/8u | 16u/32u |
| first-stage short in track (xtrn, xtrp) | 4u/8u | 6u/12u, with Cc |

| bench, figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise, total_uv (at 85 °C) | ≤ 150 | 128.5 | 121.3 | 139.6 |
| noise, sampled_uv / hold_uv | | 57.2 / 115.1 | 54.7 / 108.2 | 60.0 / 126.1 |
| step, settle_ns | ≤ 40 | 24.1 | 30.0 | 16.7 |
| step, vmax_v | ≤ 1.37 | 1.246 | 1.165 | 1.360 |
| loop, pm_dm_deg | ≥ 60 | 68.6 | 70.0 | 63.5 |
| loop, pm_cm_deg | ≥ 60 | 94.9 | 88.3 | 95.3 |
| loop, pm_cm1_deg | ≥ 60 | 68.5 | 70.1 | 65.0 |
| loop, ugf_mhz | | 48.5 | 41.0 | 56.6 |
| loop, gain_mid_db / gain_end_db | | 75.3 / 72.2 | 76.2 / 71.4 | 72.6 / 69.6 |
| function, held_err_mv | ≤ 10 | 1.14 | 1.57 | 1.01 |
| function, vocm_err_mv | ≤ 20 | 4.4 | 8.8 | 2.8 |
| function, vmax_v | ≤ 1.37 | 1.245 | 1.171 | 1.361 |
| function, vfwd_v | ≤ 0.3 | 0.128 | 0.118 | 0.129 |
| function, power_mw | ≤ 2.2 at tt | 1.44 | 0.95 | 2.17 |
| sfdr, sfdr_db | ≥ 66 | 87.8 | 73.5 | 95.6 |

The fixed-seed mismatch run at tt reads 85.6 dB of SFDR and 10.9 mV of output common mode in the
worst of 8 seeds (sfdr bench). The slowest clock edge stays at 247 ps at ss_cold (clkgen_tran, whose
phi2 and phi2b loads now carry the larger flip gates).

Hold-state shares at tt in µV rms, before and after:

| group | first cut | now |
|---|---|---|
| input pair | 85.2 | 67.3 |
| first-stage loads | 70.4 | 53.2 |
| second stage | 113.4 | 56.5 |
| zero resistors | 77.0 | 45.1 |
| flip-around gates | 60.9 | 19.6 |
| rest | 37.9 | 16.7 |
| hold total | 190.2 | 115.1 |

The first stage now dominates. It falls with Cc and with n_f, and a larger Cc costs settling time,
which the first long hold of the step bench sets at ss_cold.

### First-stage loads

The loads were left in moderate inversion (n_f about 2.3 at tt and 85 °C), because n_f ≤ 1.5 does
not fit under the first-stage outputs. These sit at vref, the driver's gate voltage, which is only
0.347 V at ff_hot (85 °C) and 0.415 V at ss_cold. At ff_hot the NMOS cascode already has 0.161 V for
a Vdsat of 0.148 V and the load 0.186 V for 0.169 V. A load at gm/I = 5.5 (n_f = 1.5) needs a Vdsat
of 0.31 V at 85 °C (40u/4u at 145 µA, device bench of the kit's model), so the stack needs 0.46 V.
Without the NMOS cascode that load has 37 µS of output conductance at 0.35 V, which by hand leaves
about 62 dB of DC gain against the 72 dB budget. Raising vref by 0.15 V takes a new driver finger
and its replicas, and the PMOS side then runs out at ss_cold, where the tail, pair and cascode need
about 0.57 V below 1.08 V with 30 mV of margin each, while vref spreads by about 70 mV between
corners.

### Differential capacitor and the loop bench

The loop bench's failure with a differential capacitor was reproduced with the first cut's amplifier
and 2 pF across the outputs: at ss_cold the +0.5 V state's operating point lay 5.6 mV from the
transient in common mode. The transient was the cause. With 22 load fingers the PMOS loads cannot
supply the capacitor's charge during a full-scale flip, so the falling output runs ahead and the
output common mode drops by about 110 mV, and 5 ns before the end of the hold it was still moving by
2 mV/ns. No operating point reproduces a moving state. A stiffer common-mode holder made it worse:
the transient operating point then settled in a state with both outputs at 0.50 V and no
differential gain, the failure that stopped the earlier attempt. Three changes solve it. The second
stage gets the current for the capacitor, the output short in track empties the capacitor (with
4u/8u it left 0.13 V of differential at the end of track in the step bench), and the loop bench
stops its clock after twelve pulses, so the +0.5 V state is read 245 ns into a hold that has
settled. The operating points now lie within 3 µV of the transient at every corner. Gmin and source
stepping still fail at ss_cold, as they do with the larger flip gates alone, and ngspice's transient
operating point (optran) finds the state that the check confirms.

### Designs not kept

Scratch copies of the benches on the same netlists, 2026-12-25, extracted pair:

- 22 of 44 load fingers on vbcm instead of vctrl, to leave the CMFB's capacitors as they were: the
  CMFB then corrects the whole mismatch of the fixed fingers with half the gain, and the function
  bench read 23.3 mV of output common mode at ss_cold.
- 66 fingers with the sense and refresh capacitors at 750 fF: the refresh switches no longer charge
  the refresh capacitors within track at ss_cold, the output common mode started 162 mV low in the
  first long hold of the step bench, and settling read 54.9 ns.
- Cc to the NMOS cascode sources instead of the first-stage outputs: the crossover rose to 145 MHz
  and the hold noise to 203 µV at ff_hot.
- A larger or smaller Rz: at about 740 Ω the zero moves under the crossover and its doublet slows
  settling (44.2 ns at ss_cold), and at about 380 Ω pm_dm fell to 53.5° at ff_hot (both with half
  the load fingers on vbcm, as above).

### Open points for the common-mode loops

Even at 500 fF the refresh capacitors are not fully charged within track at ss_cold when the input
alternates at full scale (step bench): the side whose output was low ends track about 50 mV short of
vcm − vbcm. The refresh switches were sized for 250 fF. The first long hold of the step bench still
runs while the output common mode rises from start-up (0.49 V at its end, 0.54 V with the first
cut), and sets the settling figure at ss_cold.

## Whole circuit and benches

- The loop bench's operating point at ss_cold failed in gmin and source stepping, and ngspice's
  fallback (a transient from the sources' values at time zero) returned a solution with vdd at 0 V,
  so the check against the transient stopped the run. The supplies and inputs now keep their final
  values for the operating points, and the fallback runs 2 µs in 1 ns steps (`optran`).
- At ff_hot the +0.5 V state read a loop phase of −173° at 1 kHz, "positive feedback", because
  Tian's method took only the p side's probes while the two sides differ at full swing. Each mode's
  loop gain now comes from both sides' probes (half-difference for the differential loop, mean for
  the common-mode loop): pm_dm 63.7° at ff_hot.
- The start-up bench passed with the start-up device miswired: on both supply ramps the beta
  multiplier starts by itself from subthreshold current as the supply rises. The bench now has a
  third case, the supply up with the reference in its zero-current state (vbp at the supply, vbn and
  the resistor at ground), which only the start-up device leaves within the record (35 ns at tt;
  not started after 130 µs when miswired).

- The first-stage common-mode loop, once its own port was opened for the loop bench, read a loop gain
  of about −5.5 (180°) at low frequency, and the margin rule stopped as on "positive feedback".
  Opened there, the first stage's common mode is left to the path through the hold capacitors:
  output common mode, top plates, input-pair sources, tail current (its drain has 0.26 V), first-stage
  outputs, drivers and back to the output common mode. That path is positive with a gain above one,
  so the opened circuit has one right-half-plane pole, and the closed circuit is stable when the
  locus leaves −5.5 into the lower half-plane (one counterclockwise turn about −1, Nyquist). The
  measurement now takes that rule for this loop alone and reads the angle from −1 at unity gain:
  pm_cm1 70.0°, 69.0° and 65.5° at tt, ss_cold and ff_hot (loop bench, 2026-12-25, schematic); a locus that turns
  the other way gives a negative margin.

- The hold-state operating point of the noise bench put both outputs at 0.1 V instead of 0.59 V,
  although the held nodes sat at their transient values through 1 GΩ. Gate and junction leakage at
  85 °C (about 40 pA into the CMFB control node) moved the held node by tens of millivolts through
  1 GΩ, and the output stage multiplies that by its common-mode gain. The holders are now open in the
  transient, 1 kΩ for the operating point and 1 GΩ in the small-signal analyses (ngspice's `ac=`
  resistance), so the operating point reproduces the transient.

## Drawn switch pair and crossings

The switch pair was split into the drawn core (swpair) and the schematic sequencing chain
(swtiming), and the core was drawn by layout/swpair.py. Figures below name their bench and corner;
"extracted" means the whole circuit with the extracted pair, all on 2026-12-25.

- After the split, the series PMOS's gate-source voltage became the worst device voltage: 1.3688 V
  at ff_hot on the function bench (schematic), 1.2 mV under the limit. The core had lost its
  estimated wire loads and Cb went from five units to six, so Cb's top plate rose further above
  serp, which follows Cb's bottom plate through a weak gate. With the extracted pair the gate node
  and Cb's top plate carry their real wiring (607.6 fF in all), the boost ratio falls, and the worst
  is again a sequencing inverter (xc5n in swtiming, gate-drain 1.3602 V at ff_hot, step and function
  benches, extracted). No change was made; the boost ratio is what moves this figure.
- The first GDS left the sampling switch's gate bar 0.02 µm short of its poly fingers. Magic wrote an
  infinite capacitance for the open gate into its extraction, and ext2spice ran for over 20 minutes.
  The bar now overlaps every finger.
- With the p and n row lines of the array alternating their slots from row to row, the couplings of
  the two sides differed by about 6 fF. The p lines now take the lower slot in every row and the n
  lines the upper one; the sides agree within 0.6 fF (signoff extract).
- The extraction writes each multi-finger device as parallel devices (eight for a sampling switch),
  so the stress and junction scripts, which require exactly one sampling NMOS on each side, stopped
  the run. Parallel devices with the same gate, channel and bulk nets are now taken as the fingers of
  one switch; two devices with different gates still fail.
- The step bench read 97.7 ns of settling at tt with the extracted pair (18.0 ns on the schematic).
  The input flips in the middle of every hold, and the layout couples 1.94 fF from inp to botp on
  each side, beside the off switch's own capacitances. A 1 ns input edge moved the held output by
  0.59 mV for about 8 ns, out of the 0.5 mV band at 97 ns. That is feedthrough, not settling, so the
  flip now takes 10 ns, and settling reads 18.8 ns (tt), 25.2 ns (ss_cold) and 14.5 ns (ff_hot).
- At the crossing of ss devices with bcs passives (1.08 V, −20 °C), the output common mode was
  37.9 mV off on the function bench (schematic), against a limit of 20 mV. The tail of the
  first-stage common-mode loop sat 0.12 V under the supply, below its Vdsat of 0.17 V, because the
  sense pair rode one PMOS Vsg (0.53 V) above vref. The loop then balanced with the first-stage
  outputs 21 mV high, and the CMFB's correction reached the output one to one. The sense pair is now
  four times wider per length at the same gate area (16u/0.5u for each half), which lowers its Vsg:
  the function bench reads 7.4 mV at ss_bcs and 6.9 mV at ss_cold (schematic), and the worst of the
  8 mismatch seeds at tt falls from 14.3 to 9.9 mV (sfdr bench, extracted). The case is kept as the
  row vocm_ss_bcs of the crossings configuration.

## Real-number model

The model (model/trackhold.sv) is run in Icarus by measure/model.py, which first simulates the
blocks at the corner with four decks: benches/model/switch.sp, amplifier.sp and hold.sp, and the
noise bench. Figures below are from 2026-12-25 at tt with the extracted pair.

- Neither of the two expected mechanisms sets the transistors' third harmonic. The boosted switch
  reads 49.7 Ω at mid-scale with a curvature of only 3.0 Ω/V², and the amplifier's gain falls from
  75.4 dB at mid-scale by about 1 dB at full swing. The cause is vcmi. At the sampling
  instants it moves by 1.07 mV at twice the input frequency, and the top-plate switches, which
  carry the signal current as they open, read 174 Ω with 1.12 Ω/mV against vcmi. Two whole-circuit
  runs under the sfdr bench's conditions showed it (scratch decks, not kept): HD3 of the held
  output was −84.9 dBc with vcmi from the bias block and −102.6 dBc with vcmi from an ideal
  source. The sampling network alone, with the outputs on a source, gave the same ripple (1.12 mV)
  and −84.9 dBc on the sampled charge, so the ripple comes from the charge that the network trades
  with vcmi in track, not from the amplifier. The model now takes vcmi at each sampling instant
  from the input's level and slope, and the top switch's resistance from a DC sweep of holdsw.
- vcmi sits at 0.466 V at tt rather than near 0.3 V, so the top switches have little overdrive,
  which is why their resistance follows vcmi so closely. A wider top switch or a stiffer vcmi
  would lower the third harmonic. Neither was changed here.
- With a staircase of DC levels through the whole circuit, vcmi rose by about 3 mV/V² of the
  level, while under the sine it moves against the level. The law therefore has a slope term and
  is fitted at the sfdr bench's input frequency. It holds for inputs near half the sample rate,
  where the alias of twice the input frequency is slow against vcmi's recovery.
- A recursion for vcmi (one sample of memory, driven by the squares of the sampled and held
  levels) changed sign from one 16-sample window to the next, because vcmi's start-up, which halves
  each sample for about 8 samples, looked like the slow alias. The law is memoryless, and the
  switch deck fits it only after 1.3 µs, over 23 samples.
- Icarus 12, which the distribution serves, cannot read a line into a string with $fgets and has
  no continue. The parameter file is read through a byte buffer.


## Output common mode

The output common mode is the sum of two parts. The refresh capacitors put vcm − vbcm on the
sense capacitors at the end of every hold, so any shift of vctrl from vbcm that the output stage
needs for balance reaches the output one to one, whatever the loop gain. The second part is the
loop's residue. The class-A second stage slews faster down than up, so after a full-scale flip the
common mode drops by about 50 mV for the first 20 ns of the hold and is still recovering when the
ADC takes it. Figures below are whole-circuit benches with the extracted pair on 2026-12-25, and a
mismatch run is the sfdr bench with its 8 fixed seeds. Seeds draw differently once devices are
added, so a seed number names a sample of one netlist only.

The first cut (commit e051697) read 4.4 to 20.1 mV over the 8 seeds at ss_cold, with seed 6 over
the limit, and 6.8 mV without mismatch. The project row vocm_mismatch_ss_cold now holds that case.
The loop bench read the common-mode loop at 11.5, 11.5 and 11.0 dB with crossovers of 7.5, 5.9 and
8.4 MHz at tt, ss_cold and ff_hot.

- The static part was split by moving one threshold at a time by 1 mV in the hold-state operating
  point with the refresh at its steady state (the arrangement of the cm_point bench, ss_cold). The
  output moved by 2.23 mV for the first-stage mirror master xcmf, 1.38 for xcmr, 1.32 for the driver
  replica xrefn, 1.29 for the tail, 1.27 for xcmt, 1.17 for each first-stage load and 0.93 for the
  load replica xrefp. With the kit's mismatch coefficients that is about 4.9 mV rms. The first-stage
  loop weighs so much because it corrects a current error by moving o1, its sense pair moves the
  mirror master by only about 0.6 mV per mV at o1, and 1 mV at o1 moves the output by about 1.4 mV
  through the drivers.
- The vbcm and driver replicas (xbcp, xbcn, xrefp, xrefn) and the first-stage mirror master and its
  dummy (xcmf, xcma) became 2 × 2 series-parallel stacks of one finger each. A stack does not carry
  exactly what one finger carries. With xbcn at 12u the second-stage current fell by 10 % and pm_dm
  read 59.8° at ff_hot, so xbcn is 13u (current within 3 % of the first cut at the three corners).
  With xcmf at 8u the first-stage outputs sat 6.8 mV under vref and the output 7.3 mV high at tt,
  and 9u overshot to 10.8 mV above vref, so xcmf and xcma are 8.3u (o1 within 1.8 mV of vref at
  every corner). The estimate fell to 3.0 mV rms, led by xcmt (1.4 mV), the xrefn stack (1.5 mV)
  and the xcmf stack (1.5 mV). xcmt stayed one device because a stack of it left the tail in
  triode at ss with bcs passives (47 and 131 mV across its halves against a 143 mV Vdsat).
- The mismatch run at ss_cold then read 6.3 to 22.2 mV, no better. The transient amplified the
  static offsets by 1.7 to 2.2 (seed 7: −10.2 mV static, −17.1 mV mean over the holds). At ss_cold
  vctrl sits near 0.5 V, where both halves of the 1u/2u hold-phase refresh switches are weak, so
  the refresh capacitors did not reach the sense capacitors' voltage within the hold and the charge
  point of vctrl followed every disturbance. With 4u/8u switches the error became a smooth function
  of the held amplitude, from +1.2 to −9.7 mV at ss_cold, and pm_dm at ff_hot went from 63.1° to
  61.7°. The mismatch run at ss_cold read 7.1 to 21.8 mV, the offsets now adding to the nominal
  residue (−5 mV on average) without amplification.
- On the first cut's second stage, with 4u/8u switches and the centring below, the loop bench
  stopped at ss_cold. In its +0.5 V state the common mode is 20.6 mV low 45 ns into the first
  full-scale hold, the p-side NMOS cascode sits 1.4 mV under its Vdsat, and the transfer analysis
  found an operating point without differential gain. On that stage 2u/4u switches were taken,
  which end 11.1 mV low at full scale before centring. The redesigned second stage (next section)
  keeps 4u/8u, and its loop bench passes at ss_cold.
- On that stage the driver replica was made 13 % wide instead of 10 %, which moves the output up by
  4.2, 3.7 and 4.9 mV at tt, ss_cold and ff_hot and centres the residue. The sfdr bench then reads −7.2 to +5.8 mV at
  ss_cold over the 64 holds.
- Larger sense and refresh capacitors were tried and not kept. With 500 fF each and 2u/4u switches,
  pm_dm fell to 59.8° at ff_hot and the crossover rose only to 8.7 MHz at ss_cold and 12.4 MHz at
  ff_hot. With 1 pF each behind 1u/2u switches, pm_cm1 fell to 58.1° at ff_hot. A 1 pF refresh
  capacitor behind 1u/2u switches refreshed so slowly that the common mode ended up to 25.8 mV high
  at ss_cold, and 500 fF of each with 2u/4u switches ended up to 21.7 mV low there, because the
  switches no longer settled the larger refresh capacitors within the hold.

| figure (extracted pair, first cut's second stage with 2u/4u switches) | tt | ss_cold | ff_hot | first cut |
|---|---|---|---|---|
| vocm, sfdr bench without mismatch | 5.9 mV | 5.9 mV | | 6.8 mV at ss_cold |
| vocm_mismatch, worst of 8 seeds | 12.6 mV | 17.8 mV | | 9.9 mV at tt, 20.1 mV at ss_cold |
| SFDR, worst of 8 seeds | 83.9 dB | 72.9 dB | | |

On that stage both mismatch rows are met against 20 mV, and neither meets the 10 mV budget. Two
things limit it.
The static offsets are about 3 mV rms at ss_cold, so the worst of 8 seeds lies 6 to 9 mV from the
nominal. The residue spans about 11 mV at ss_cold over the held amplitude, and only a faster loop
shrinks it. The loop cannot be made much faster with this output stage. The fraction of the
output common mode that reaches the load gates, (cs + cr) / (cs + cr + gates), is about 0.26,
because the two loads' gates with their Miller part are about 2.9 pF. The output stage's own
common-mode gain-bandwidth from the load gates is about 24 MHz at tt and 16 MHz at ss_cold (AC of
the loop bench's hold state with vctrl probed), so even a ratio of 1 would not reach 20 MHz at
ss_cold. Every 0.5 pF per side in the sense and refresh capacitors is also differential load and
costs about 2.5° of pm_dm at ff_hot, where 61.7° is left. A second stage with more current and
differential capacitance, as the noise redesign built, changes both limits. The sense and refresh
capacitors then scale with the number of load fingers, and the capacitance that noise needs
across the outputs can go into them to raise the ratio. The replica trims (xrefn, xcmf) must then
be made again with the cm_point bench and the sfdr residue.

## Output common mode with the redesigned second stage

The common-mode work above was done on the first cut's second stage (22 fingers, 250 fF sense and
refresh capacitors). Merged with the noise redesign (44 fingers, 500 fF, 2.5 pF across the outputs),
the residue grew. At ss_cold the common mode dips by 30 to 44 mV about 20 ns into a full-scale hold,
deeper for larger held values, and recovers with a time constant of about 22 ns, so it ends the
hold between −14 and +6 mV of 0.6 V over the 64 holds of the sfdr bench. Runs are the sfdr bench
with the extracted pair and its 8 fixed seeds, 2026-12-25.

| attempt | ss_cold, nominal, end of hold | ss_cold, worst of 8 seeds | tt, worst of 8 seeds |
|---|---|---|---|
| 1. merged as it was (xrefn 13 % wide, 4u/8u refresh switches) | −14.0 to +6.0 mV | 25.8 mV | not run |
| 2. sense and refresh capacitors 1 pF | 28.7 mV (largest) | not run | not run |
| 3. xrefn 16 % wide, centring the residue at ss_cold | −10.4 to +9.5 mV | 22.1 mV | 16.4 mV |

The second attempt raised the loop's plateau gain from 10.9 to 15.7 dB (loop bench, ss_cold) but
left its crossover at 8.2 MHz, and the dip was unchanged. The third is kept. The row
vocm_mismatch_ss_cold is still missed by seed 7, whose own offset is −10.7 mV against the nominal
mean, and it stands on the pending list. What limits it is the residue of the large-signal dip,
which spans about 20 mV at ss_cold, and the 3 mV rms of static offset. The dip comes from the class-A
second stage, which sinks current faster than its loads source it while the outputs slew apart, and
only a faster common-mode loop or a second stage that sources as much as it sinks (class AB)
shrinks it.

## Output common mode through the first-stage loop

Two more attempts followed on the redesigned second stage. Runs are the sfdr bench with the
extracted pair (`signoff sim signoff/trackhold.toml sfdr`, one corner, without mismatch unless the
8 fixed seeds are named) and the loop bench, on 2026-12-25.

The end-of-hold common mode of the third attempt is not a per-hold residue. Over the 64 holds of
the sfdr bench it follows the envelope of the held amplitude with a lag of a few clock periods: at
ss_cold it sits near −7 mV where the held values reach ±0.5 V and near +8 mV where they pass
through zero, and at tt it spans +3.5 to +10.2 mV. Internal nodes saved at ss_cold show why. Even at
small held values the common mode drops by about 15 mV at the flip and is still rising at the end
of the hold, and the SC-CMFB equilibrium is set at that instant, so the charge on the sense
capacitors integrates the recovery over several periods. The loop bench read that loop at about
11 dB with a 6 MHz crossover. By analysis (not simulated apart), a current that the CMFB adds at
the loads is mostly answered by the drivers: the outputs' move reaches the drivers' gates through
the Miller capacitors, and the first-stage loop brings that node back to vref only slowly, so the
load control sees a low common-mode impedance at the outputs.

| attempt | ss_cold, nominal, end of hold | ss_cold, worst of 8 seeds | tt, nominal |
|---|---|---|---|
| 3. (kept until now) xrefn 16 % wide | −10.4 to +9.5 mV | 22.1 mV | +3.5 to +10.2 mV |
| 4. class-AB half of the loads | −44.6 to +14.0 mV | not run | −1.7 to +13.1 mV |
| 5. CMFB on the first-stage loop's reference | −1.0 to +1.6 mV | 7.4 mV | +1.4 to +1.9 mV |

- Attempt 4: 22 of the 44 load fingers per side took their gates from the drivers' gates through
  2 pF level shifts, reset to the CMFB control in track. With the reset to vbcm instead, a
  load-to-replica current error would have to be made up by half the fingers, doubling the static
  offset. The common mode followed the held amplitude more, not less. By analysis (not simulated
  apart), at the start of every track the level shifts carried the change of the first-stage outputs between hold and track
  into the control node, 2 pF against its 0.5 pF sense capacitors. At ss_cold the first holds
  after start-up also ended 45 mV low. Not kept. (The reset to vbcm was started and stopped before
  its runs ended; the doubling is analysis.)
- Attempt 5: the SC-CMFB control drives the gate of xcmr, the reference side of the first-stage
  common-mode loop, instead of the output loads, and the refresh capacitors are charged to
  vcm − vref. The loads sit on vbcm like their replica. A higher output common mode now raises the
  first-stage outputs and the drivers pull the outputs down, so the output common mode is held
  through the drivers' gm and the Miller capacitors, as the differential mode is. Without more,
  the loop bench read pm_cm 39.7° and pm_cm1 34.8° at ff_hot (crossover 26.8 MHz, 26.9 dB). The
  mirror master's pole, its gm against the gates of the first-stage loads, sat under that
  crossover. Three times the current in the loop's branch (xcmt 60 µA, its pair and the stacks
  three times wider) gave 65.1° and 56.4° at ff_hot (31.4 MHz); 2 pF on the control node alone
  gave 57.4° and 46.4°; both together 80.4° and 70.3° at 16.5 MHz. Kept: the three-times branch
  and 1 pF, 74.0° and 64.5° at ff_hot.

| loop bench, attempt 5 | tt | ss_cold | ff_hot |
|---|---|---|---|
| CM loop gain, crossover | 23.4 dB, 19.2 MHz | 22.9 dB, 16.1 MHz | 23.2 dB, 21.9 MHz |
| pm_cm, pm_cm1 | 78.3°, 70.5° | 77.3°, 71.5° | 74.0°, 64.5° |
| pm_dm | 67.0° | 69.5° | 62.2° |

- With the driver replica 16 % wide the common mode ended 2.7 mV high at ss_cold (nominal), and the
  8 seeds read 2.3 to 7.7 mV. At 10 % it ended up to 4.1 mV low at the three corners, so xrefn is
  13 % wide, which centres the nominal over the corners: +1.4 to +1.9 mV at tt, −1.0 to +1.6 mV
  at ss_cold, −0.6 to −0.2 mV at ff_hot. The 8 seeds at ss_cold then read 1.5 to 7.4 mV, with the
  seeds' means 2.8 mV rms about the nominal and each seed spanning about 2.7 mV over the holds.
  The cm_point bench puts the static common mode at ss_cold 2.0 mV high, with the first-stage
  outputs 2.0 mV under the control node.
- What it cost: 40 µA more in the loop's branch (power 1.49 mW at tt, function bench), and SFDR at
  tt fell from 87.9 to 84.1 dB (HD3 from −87.9 to −84.1 dBc), 74.9 to 73.6 dB at ss_cold, while
  ff_hot rose from 95.8 to 98.5 dB. The vcmi ripple that the model finds behind HD3 is unchanged
  (0.98 and 0.76 mV peak to peak at the end of hold at tt, internal nodes saved), while the output
  common mode's spread over the holds fell from 6.7 to 0.5 mV and that of the amplifier's input
  common mode from 7.3 to 2.4 mV. Which of these moved HD3 was not isolated. The model, whose
  parameters did not move, reads 85.7 dB at tt, 1.6 dB above the transistors.
- Noise at ff_hot and 85 °C read 139.8 µV (hold 126.3 µV), as before. The other rows are read
  from the CI run that the datasheet names.

## Five corners: measurement tests

- Single-line mutations of the measurements in a copy left every test passing, because the
  pickers of a worst value sat inline in `main()` or `measure()`, where no test reached them. Each
  is now a named function (`caps.spread_pct`, `function.held_error_mv`, `stress.forward_figure`,
  `loop.worst_of_states`, `startup.slowest`), tested in tests/test_worst.py with its worst value
  first and last, and with negative values where the figure is a magnitude.
- Taking the first state instead of the worse one (pm_cm1 read from state 1 only) still passed a
  test that gave the worse state first, so every picker is tested in both orders.
- The power figure read over the first periods of the record passed every test until a test gave
  the record unequal currents in its first and last periods.
- `loop.margin` reads the first unity crossing. A loop that crosses unity again higher up is not
  covered by a test in either direction.

A rerun of the mutations on a copy of commit 6d83d87, one edit at a time, each followed by
`python3 -m pytest -q tests` (167 tests pass on the clean copy), gave the first failing test below
for each. No mutation of this set passes.

| mutation | file | test that now fails |
|---|---|---|
| phase-margin minimum taken as a maximum | measure/loop.py | test_worst::test_loop_figures_take_the_worse_state_in_either_order |
| start-up's slowest case taken as the fastest | measure/startup.py | test_worst::test_start_up_is_the_slowest_case_in_any_order |
| held error taken as a mean | measure/function.py | test_worst::test_held_error_is_the_largest_in_either_order_and_sign |
| pm_cm taken as a maximum, pm_cm1 from state 1 only, ugf as a maximum, ugf_cm as a mean, gain_cm as a maximum, gain_mid from state 2 | measure/loop.py | test_worst::test_loop_figures_take_the_worse_state_in_either_order |
| capacitor spread from the first unit, or over the largest unit | measure/caps.py | test_caps::test_units_group_by_their_nets_in_either_order |
| common-mode error without its sign | measure/function.py | test_sfdr::test_spur_and_common_mode_of_a_known_record |
| power over the first periods | measure/function.py | test_worst::test_power_is_read_over_the_last_periods_only |
| device voltage without abs, or the least-stressed pair kept | measure/stress.py | test_worst::test_worst_voltage_over_devices_and_time_in_either_order, test_stress::test_capacitor_voltage_counts |
| junction at the smallest bias, the least forward device, NMOS and PMOS signs swapped, instant read before the window, figure as a minimum with zero | measure/stress.py | test_worst::test_worst_junction_over_devices_terminals_and_time…, test_junction::test_extracted_pair_logs_its_switches_and_worst_junction, test_worst::test_worst_junction_time_counts_from_the_start_of_the_record, test_worst::test_forward_figure_is_never_negative |
| settling from the fastest hold, from the first sample outside the band, or with the short holds kept | measure/step.py | test_step::test_slower_hold_counts_in_either_order, test_step::test_settling_of_an_exponential |
| SFDR from the mean spur, the fundamental as the smallest bin, the upper alias fold, the floor as a minimum | measure/spectrum.py | test_spectrum::test_sfdr_takes_the_largest_spur_in_either_order, test_spectrum::test_sfdr_of_one_spur, test_model::test_gain_curvature_gives_its_hd3 |
| the last sample below unity, the farthest frequency for the plateau | measure/loop.py | test_loop::test_margin_of_a_two_pole_loop, test_loop::test_plateau_gain_reads_the_flat_part_of_the_loop |
| the last fall for a hold, the last hold for a sample | measure/samples.py | test_samples::test_hold_windows_pair_rise_with_following_fall, test_samples::test_input_at_the_fall_of_phi1e_output_at_the_end_of_hold |
| start-up from the last supply sample above 90 %, from the first low sample, its end clamp as a maximum, its zero clamp as abs | measure/startup.py | test_startup::test_both_ramps_are_timed_from_ninety_percent_supply, test_startup::test_reference_up_before_the_supply_counts_as_zero |
| the ends of value_at's range swapped | measure/waves.py | test_worst::test_an_instant_outside_the_record_fails_at_either_end |

## Real-number model at five corners

The model (model/trackhold.sv) is run in Icarus by measure/model.py, which first simulates the
blocks at the corner with four decks: benches/model/switch.sp and hold.sp, the loop bench and the
noise bench. Figures below are from signoff sim runs of the model bench on 2026-12-25 at commit
9355b61 with the extracted pair, and sfdr bench runs of the same circuits.

- The vcmi law was fitted from 1.3 µs over 23 samples. Twice the input frequency aliases to fs/32,
  so 23 samples cover less than one period of the ripple, and vcmi's start-up (halving every sample
  from 54 mV) was still in them. The switch deck now runs 91 periods, and the window starts where
  both halves of what remains agree to a tenth of the ripple and the law explains 90 % of it: sample
  10 (1.55 µs) at tt, sample 9 at ss_hot and ss_cold. The cross term moved from −5.89 to
  −6.79 mV/V² at tt and the ripple from 1.01 to 1.11 mV.
- The capacitance behind the switch read 3.13 pF at tt, where it is 3.41 pF. ngspice crowds its
  points near the clock edges, and a fit over points weighs those few nanoseconds most. The switch
  record is now resampled on a 50 ps grid before any fit. The track window starts 12 ns after phi1
  rises, because at ss_hot the bottom plate still settles from its jump 9 ns into track (27 µA of
  residual against 60 µA of current between 6 and 9 ns).
- Cb's bottom plate lags the input by 0.8 mV at tt and up to 14.1 mV at ss_cold, where both devices
  of the transmission gate that drives it are near threshold at mid-rail. A time constant that is a
  polynomial in the level does not follow it (47 % of the lag unexplained at ss_cold with a cubic),
  because the gate's resistance peaks sharply at mid-rail. A conductance that is a quartic in the
  level, with the plate integrated in the model, leaves 4.7 % at ss_cold and 2.5 % at ss_hot.
- The amplifier's β, unity-gain frequency and gain curve now come from the loop bench. β is 0.857
  at tt where the retired deck gave 0.867. The states' gain figure (tf from the holder of one top
  plate) reads 72.0 dB at +0.5 V at tt, 64.1 dB at ss_hot. A source on one top plate also drives the
  common-mode loop, and with a large output difference part of that response appears between the
  outputs. With both top plates driven in opposite directions (the holder's vhod) the gain at
  ±0.5 V reads 74.3 dB at tt and 68.4 dB at ss_hot, the same at both signs. A quadratic in 1/a
  leaves 27 % of its variation unexplained at ss_hot, so the law is a quartic.
- With a slew-limited hold, the settling error that remains after slewing grows exponentially with
  the step, so it gives odd harmonics of its own: −91.1 dBc at ss_hot. Counted inside every other
  mechanism's run, it made the split add up to −69.9 dBc against the model's −72.2 dBc. It is now a
  mechanism of its own, and the five add up to within 0.01 dB.
- The noise bench's operating points at ss_cold and −20 °C put both outputs at −0.24 V, in track
  and in hold, against 0.60 V in the transient: gmin stepping converged on a state that the circuit
  never reaches. The deck now holds its sources at their final values and takes both operating
  points from a transient ramp of their own (optran with the first iteration, gmin and source
  stepping off), with the clock at each state's level. At ss_cold the outputs then land within
  0.02 mV of the transient, and at tt and 85 °C the noise row reads 128.45 µV, as before.
- The slew rate was averaged over the holds after 1.2 µs. At ss_cold it still falls from 24.5 to
  21.0 V/µs over the first holds of the step record, which a tenth of the rate itself does not
  catch, so the halves of its window must agree to 1 %. The rate read at ss_cold moved from 21.55 to
  21.07 V/µs.

The mutations of the model named in the third round of the design review, each applied alone to a
copy of commit 9355b61 and followed by `python3 -m pytest -q tests` (161 tests):

| mutation (one line, in a copy) | file | test that fails |
|---|---|---|
| vcmi slope's sign flipped (the central difference taken backwards) | measure/model.py, sampling_instants | test_vcmi_law_recovers_its_coefficients[1], [-1], test_vcmi_law_from_a_settling_record |
| slew rate doubled in the extraction (0.6 → 1.2 of the step over the 20–80 % time) | measure/model.py, hold_slews | test_slew_rate_of_steps |
| slew rate doubled in the model (rate = 4 · slew_v_per_s) | model/trackhold.sv, hold block | test_slew_limits_a_short_hold |
| hold noise counted twice in the extraction (hypot of hold with itself) | measure/model.py, noise_parameters | test_noise_parameters_take_each_state_once |
| hold noise counted twice in the model (a second Gaussian draw of the hold size) | model/trackhold.sv, hold block | test_noise_has_its_measured_size |
| sampling edge moved by 2 ns where the vcmi law is read | measure/model.py, sampling_instants | test_vcmi_law_recovers_its_coefficients[1], [-1], test_vcmi_law_from_a_settling_record |
| sampling edge moved by 2 ns in the clock timing given to the model | measure/model.py, clock_timing | test_clock_timing_from_the_edges |
| sampling edge moved by 2 ns in the model's testbench | model/bench.sv, sample loop | test_ideal_record_holds_the_input_at_the_sampling_edge |

Each made the listed tests fail; none passed.

## Five corners: settling, device voltage and wire loads

Figures from `signoff sim` runs of single benches with the extracted pair on 2026-12-25; the final
circuit is that of commit 0939f17.

- With the wire loads of the plan's section Hold stage and bias, 8 fF on serp left the series
  PMOS's gate 0.15 V behind Cb's bottom plate at the start of track, and its gate-source voltage
  reached 1.4345 V at ff_hot (function bench). The series-gate transmission gates are four times
  wider (1.2u/2.4u) and 35 fF on trk slows the boost ramp: 1.3485 V. A 1.4u/2.8u trial raised the
  swing of en and gave 1.3522 V, so it was not kept.
- A tail of 36 units alone gave 36.9 MHz of loop unity gain at ss_hot but 55.9° of pm_dm at
  ff_hot, and 55 second-stage fingers 59.9°. A larger rppd zero resistor helped ff_hot (60.3°) and
  flattened the loop at ff_cold, 53.8° at 136 MHz with 2.35u and 57.2° with 2.0u. The zero
  resistor is now rsil: its value rises with temperature and at wcs, so the zero adds lead at
  ss_hot and little at ff_cold (46.4 MHz at ss_hot, 63.8° at ff_cold in that trial).
- pm_cm1 fell to 54° at ff_hot once the first-stage loads grew from 14 to 18 fingers, because the
  mirror master's pole moved down against the larger load gates. The common-mode branch went from
  60 to 80 and then 100 µA: 61.1°.
- Noise at ff_hot reached 150.6 µV with the wider first stage at Cc 4.25 pF and 153.0 µV with Rz at
  560 Ω. Cc 4.9 pF with the tail at 42 units gave 145.7 µV, and Rz of 500 Ω 147.2 µV. 540 Ω with
  5.2 pF gave 147.8 µV and 560 Ω with 5.4 pF 150.5 µV.
- The NMOS cascode went 1.1 mV into triode at ss_cold in the +0.5 V hold state (ota_op block
  bench). xvncb at 13u then put the ff_hot loads 2.5 mV into triode; 11.5u leaves both positive.
- The loop bench at ss_cold lost its holder's transfer (0.002 instead of about −1) whenever the
  stack-node capacitors of swtiming (trkx) and clkgen (n1s, n2s) were both present. Each set alone
  passed, and the operating points differed only at those floating stack nodes. The transfer
  analysis is most likely ill-conditioned by nodes that only leakage defines; this was not proved.
  Those capacitors were removed.
- enb kicked 43 mV below ground through the wider series-gate transmission gates; 60 fF and a 3u
  pull-down hold it. trkx went 31 mV below ground on the fall of phi1; a 0.7u xtknb holds it. The
  largest device voltage is then 1.3498 V, the gate-drain voltage of xc5n at ff_cold.
- Rail overshoot of the nodes that swing rail to rail stays above the plan's 20 mV. Three attempts
  at ff, each a function run taking the worse of ff_hot and ff_cold: capacitors on the nodes that
  kicked, 43.4 mV; larger capacitors with loads on en and enb, 33.1 mV; a larger plate clamp,
  stack-node capacitors and a stronger enb driver, 28.9 mV. The worst is 40.0 mV at ss_cold, on the
  phi1 pre-driver of clkgen (y11), and some twenty nodes of clkgen and swtiming lie between 20 and
  40 mV there, among them phi1 and phi2 themselves (31 mV), each kicked past its rail by its own
  input edge through the gate-drain capacitance. The rows overshoot and overshoot_step stay on the
  pending list with these figures.
- SFDR fell from 70.9 to 67.6 dB at ss_hot and from 73.6 to 67.8 dB at ss_cold (sfdr bench).
  Returning the plate clamp to 10u moved ss_cold only to 68.2 dB. With the earlier swtiming
  (commit a6471b7) and the rest as now, the sfdr bench reads 73.0 dB at ss_hot, and with the
  earlier clkgen 67.9 dB, so the swtiming changes for the device voltage cost the loss. Without the
  35 fF on trk it reads 70.2 dB, but the series PMOS's gate-source voltage then reaches 1.3587 V at
  ff_hot. The model bench at ss_hot puts −68.8 dBc of HD3 on the top-plate switches against vcmi,
  whose ripple at full scale grew from 2.0 to 3.3 mV. The slower boost ramp most likely moves the
  bottom plates, and with them the top plates' charge into vcmi, later into the track phase, so
  that more of it is left at the sampling instant; this was not isolated further. The vcmi
  decoupling capacitor sets how much is left: 2, 4, 8, 12 and 16 pF gave 63.8, 67.6, 72.8, 76.4
  and 78.5 dB at ss_hot, and 8 pF 73.4 dB at ss_cold (sfdr bench, extracted pair). It is now
  16 pF.

## Five corners: the crossings

Figures from `signoff sim` runs with the extracted pair on 2026-12-26 (commit 313dc0b).

- At ss devices, 1.32 V and 85 °C the outputs went 0.098 V below ground at power-up, and the output
  load xlop read 1.4189 V drain-source against the 1.37 V limit. During the 200 ns ramp the clock
  is low, so the amplifier powers up in hold. The output loads' gates (about 4 pF) couple to vdd,
  so vbcm followed the supply and the loads had only 0.19 V of gate-source voltage at 200 ns, while
  the bias pulls vbcm down with about 10 µA. The tail came up before the first-stage loads, so the
  drivers pulled both outputs to ground, and the first-stage loop, with the CMFB control near 0 V
  before any refresh, drove o1p from 0.40 to 0.09 V, which Cc coupled onto the outputs with
  nothing holding them. 2 pF from vbcm to vss keeps vbcm about a threshold below the ramping
  supply, so the loads conduct before the drivers: 1.3547 V, now set by clkgen's xme1a, whose stack
  node x1s is kicked 40 mV below ground when the non-overlap latch resolves during the ramp.
- pm_cm1 read 59.2° at ff devices, 1.08 V and 85 °C. More branch current helps only if the mirror
  master grows with it: 120 µA with the 5-finger master shifted the output common mode and gave
  57.0°, 80 µA at an 8:21 ratio gave 62.7° but moved the output common mode by about 30 mV, and a
  matched 4-finger master gave 53.8°. 120 µA with the master and its dummy at six fingers a stack
  gives 63.3°. A larger CMFB control capacitor (1.5 or 2 pF) raised the margin to 61.8 and 64.1°,
  but moved the noise bench's hold-state operating point 10 to 86 mV off the transient at ff,
  1.32 V and 85 °C, so the bench could not measure.
- The loop bench at ss with bcs passives, −20 °C, gives no figure: its operating point lands
  31 mV off the transient's output common mode (24.7 mV on the circuit before these changes). The
  bench's holders do not reproduce that state; this is open.

## Five corners: boost timing against the device-voltage budget

- The 35 fF on trk, which holds the series PMOS within 1.35 V at ff, also slowed the boost at the
  slow corners: the drawn pair's block bench (swpair_track, extracted) read 0.633 VDD of boost at
  ss_hot and 0.728 VDD at ss_cold, against its row of 0.85 VDD, because the boost came up only about
  6.3 ns into track, after the start of the row's window at 6 ns (`signoff run
  signoff/swpair.toml` on commit f12347b). The track gate's delay stage (xc4n on 54 fF) holds trk
  off for about 3 ns at ss_hot. A 36 fF xc4c brought the boost to 0.851 and 0.862 VDD but raised
  the largest device voltage at ff_cold to 1.3545 V; a 0.45u xc4n on the 54 fF keeps the stage's
  immunity to kicks and gives 0.863 and 0.875 VDD, with 1.3552 V at ff_cold (xc5n gate-drain).
  Together with the trial without the trk capacitor (1.3587 V at ff_hot), these are the three
  recorded attempts at the 1.35 V budget, which stays on the pending list; the locked 1.37 V
  holds. The design keeps the 0.45u xc4n, so that the boost row, met before, stays met.

## Gain-boosted first stage

The NMOS cascodes of the first stage are regulated by two single-ended PMOS-input boosters
(circuits/booster.sp). Each attempt below was run with `signoff sim` on the whole circuit with the
extracted pair, one bench at one corner, in scratch copies of the tree on 2026-12-26; the run
names are those of the scratch run folders. Gains are the loop bench's gain_min_db, the lowest
over ±0.25 V per side.

Before the change the gain was 68.7 dB at ss_hot (72.0 dB at mid-scale). The operating points of
ota_op split it into a first stage of 43.3 dB and a second stage of 27.6 dB. The NMOS side had
156 kΩ against 300 kΩ for the PMOS side, and the NMOS cascode kept 1.5 to 12 mV above its Vdsat,
so its own output resistance was 3.7 kΩ.

- First cut (op1, op2): boosters of 20 µA with vbref from a bias unit through rsil. The boosters
  held the load drains within 6 mV of vbref, but vbref rose from 0.19 V at ss_cold to 0.30 V at
  ff_low_hot (rsil's +3100 ppm/K) and put the cascodes 18 to 115 mV into triode at ss_hot and
  ff_low_hot. rppd in place of rsil gave 0.20 V at ss_hot but 0.25 V at ff_hot, still 55 mV into
  triode there. rhigh (op6) overcorrected, 0.27 V at ss_cold. vbref is now 0.53 of a driver
  finger's gate voltage (op7), which is the first-stage output level that the CMFB sets: 0.18 to
  0.23 V over the corners, midway between the load's and the cascode's Vdsat everywhere. A
  divider of vref itself (run Z) gave the noise and loop benches a second operating point with
  both outputs at ground, vctrl driven below ground by their holder and the refresh switches
  pulling vref with it, so the divider hangs on a replica finger of its own.
- The pair was in triode at ss_hot (−4 mV) once the tail had its own half-density bias, because
  the PMOS cascode's Vsg set the pair's drain too high. The PMOS cascode went from 96u/1u to
  192u/1u (A, gain_min 80.7 dB at ss_hot, pm_dm 53.6° at ff_hot) or 96u/0.5u (B, 78.7 dB,
  66.1°); 134.4u/0.7u (E) gave 79.8 dB and 61.9°. The cascode's source node carries its gate
  capacitance, and its pole limits pm_dm.
- Longer drivers for more second-stage gain and a higher first-stage output level, 1.5u (C) and
  2u (D), lost gain (77.1 and 74.6 dB at ss_hot) and pm_dm (53.5° and 43.6° at ff_hot) with the
  larger gate capacitance on the first-stage outputs. The drivers stay at 1u.
- The output loads at half density (G, 9u fingers) took gain_min to 80.4 dB at ss_hot, but raised
  the second stage's noise share to 71.5 µV, the noise row to 150.8 µV at ff_hot, the output
  common-mode error to 25.6 mV and the power to 2.36 mW. They went back to the 4.5u unit.
- Booster speed. With 20 µA the booster loops crossed over at 34 MHz at ss_hot and 49 MHz at
  ff_cold (run H), below the differential loop's 50 and 107 MHz, and the boosters were 38.6 µV of
  the noise at ff_hot. 40 µA each (V1) gave 52 and 73 MHz. Input devices of 1u in place of 2u
  (x4) gave 69 MHz at the same gain, 0.5u (K1) the same crossover with 0.7 dB less gain, and a
  narrower cascode (200u, K2; 190u now) a higher crossover for the same current, 97.8 MHz at
  ff_hot. At 40 µA each the power was 2.13 mW; 35 µA each and the other trims below bring it to
  2.08 mW at tt.
- The noise bench's hold operating point came out 8 to 72 mV off the transient at ff_hot (runs W,
  Q, V). Its operating points came from a transient ramp alone, which did not settle with the
  boosted cascodes in 2 µs, nor in 8 µs, and left up to 100 µA in the control node's holder. The
  deck now takes gmin and source stepping first, as the loop bench does, with the ramp as a
  fallback; at ss_cold and −20 °C it reaches the transient's state (106.5 µV, run N1_cold).
- The common-mode branch was on vbp while the tail moved to its own bias, so the loads' share of
  the tail current changed with the corner; the output common-mode error read 25.6 mV at tt (G).
  The branch's tail now shares the tail's bias (W: 0.3 mV). Eleven units in place of twelve to
  save power broke its 6:21 ratio to the mirror master and gave 12.7 mV (T).
- 52 second-stage fingers in place of 56 (S) took pm_dm to 59.7° at ff_hot and settle to 29.4 ns at
  ss_hot. 55 fingers keep 61.1° and 23.7 ns.
- The PMOS cascodes' gates on vss left them 23 to 24 mV at ss_hot and ff_hot, while the pair kept
  93 and 204 mV, because with the gate on ground the cascode's margin is its threshold less the
  output level. The gates now sit at the foot of the vbref divider, about 45 mV (PG): 65 and 60 mV
  for the cascodes, 53 and 168 mV for the pair, and gain_min up by 1.1 and 1.8 dB.

The window of the booster loops is narrowest at ff_hot: the differential loop crosses over at
80 MHz and its phase reaches −135° at 121 MHz, and the boosters cross over at 83 to 85 MHz.

## Step bench and the mismatch target

### 12-bit settling at ss_hot reads 28.4 ns, not 44.0 ns

The plan and the fourth design review (F4) give 44.0 ns to 122 µV at ss_hot, with about 11 ns of
slewing and a 13.5 mV overshoot. The step bench on the circuit of 9cacfc0 reads 28.38 ns, in the CI
run's own step.raw and in a rerun at 6789fbe alike. The slewing agrees (the output is within 10 mV
after 14.9 ns), but at ss_hot it approaches the final value from below and passes it by 74 µV at
most. Overshoots of 10 to 23 mV are seen only at tt, ss_cold, ff_hot and ff_cold, which settle faster.
The 44.0 ns figure was not reproduced on any corner (worst 28.38 ns), so it may come from the
earlier amplifier of the three-corner set (0.1 % in 42.2 ns at 30.6 MHz) or from another bench. The
boosters were sized against this baseline.

### The 0.1 % settling figure reads up to one time step late

settle_ns and settle12_ns are the first waveform point after the last one outside the band, and the
step bench's largest time step is 1 ns, which the simulator takes once the output is settled. So
both figures read late by up to 1 ns. At ss_hot a 0.1 ns step gives settle_ns 24.04 ns against
25.03 ns, and settle12_ns 27.94 ns against 28.38 ns. The reading errs on the safe side of the row,
so the bench and the measurement are left as they are.

### signoff sim relabels rows under --corner

`signoff sim ... sfdr --corner ss_hot --samples 8` runs every row that reads the sfdr bench at
ss_hot, and prints them under their own names. The log of make mismatch therefore lists
sfdr_ss_cold, sfdr_ff_hot and vocm_mismatch_ss_cold with ss_hot's figures. The table that
measure.mismatch prints below them is the record of the set.

## Real-number model: the clamp fault, run time, 12-bit residue and the cold corners

Figures below come from `signoff sim` runs of the model bench (`--samples 0`) with the extracted
pair on 2026-12-26, from ngspice runs of the model's switch deck on the whole circuit with its
outputs saved, and from the block records of the CI run of commit 9cacfc0 where so stated. The
transistor SFDR figures are those of the sfdr bench in that CI run.

### The planted clamp fault

Under tests/faults/clamp_phase.patch the bottom-plate clamps of Cb conduct in track. At tt the
clamp (16u) fights the input transmission gates (12u each), and Cb's bottom plate sits at 90 to
151 mV while the input node moves from 0.25 to 0.70 V. The current that the gates and the clamp
draw, 2 to 3 mA, drops 100 to 153 mV across the 50 Ω source. The plate's lag behind the input is
then a static function of the level: a cubic in the level explains all but 0.07 mV of its
371 mV rms. In the unfaulted circuit the same cubic explains 0.004 to 0.11 % of the lag at the
five corners, because a plate that follows lags by the input's slope over its conductance.

The plate's rate law has almost no effect under the fault, so its record never counts as settled.
Two laws that describe the faulted plate were tried on the faulted switch record at tt: its static
shortfall and the sag of the input node, each a polynomial in the level. Both settle from the
first period and leave 0.05 % and 0.6 % of their effect unexplained. The sampling switch has no
law, though. Its on-resistance, fitted period by period, runs from a few hundred ohms to 83 kΩ.
No law in the level, in the plate's lag, or in the lag plus the plate's voltage in the previous
hold settles, whether written as a resistance or as a conductance. Under the fault the plate
floats in hold (0.21 to 1.16 V before track), so Cb's charge, and with it the switch's gate drive,
depends on earlier samples. The settled-fit rule refuses these records, as it should. A model
figure under this fault needs a model of Cb's charge from one period to the next.

Two changes were made. Before the plate's rate law is fitted, the share of the lag that a cubic
in the level explains is computed, and from 90 % on the bench stops with "Cb's bottom plate does
not follow the input in track". Each deck's parameters are also fitted before the next deck is
simulated, so under the fault the bench stops after the switch deck, in 212 s at tt (run
c_fault_tt, commit 4255160) against 366 s in the CI run of 9cacfc0 and 366 s on this machine
at f470f13 (run fault_tt). The fault is still not
counted as caught on model_sfdr and stays on the pending list. The drawn pair's boost row catches
it.

### 12-bit settling residue

The model prints settle12_residue_uv: the largest difference over the long record between the
held output at the end of hold and the value that the same hold settles to, noise left out. The
model's hold is slewing followed by one pole at the loop's unity-gain frequency, and its residue
is 0.003 µV at tt, 0.26 µV at ss_cold, 3.7 µV at ss_hot and below 0.001 µV at ff. The step bench
of the CI run of 9cacfc0 gives the transistors' counterpart: at the end of a normal hold (47.4 to
48.6 ns) the output lies 11.4 µV from the value at the end of the 200 ns hold at tt, 35 µV at
ss_cold and ss_hot, 2.1 µV at ff_hot and 0.5 µV at ff_cold. From 40 ns on, the error at ss_cold
changes by only about 2 µV in 90 ns, so most of it is a shift late in the long hold rather than a
settling tail. The model's figure is no estimate of the settle_12b row, which needs the step
bench.

### Run time

Time of each part of the model bench, in seconds. Before: the CI run of 9cacfc0 (8 cores, the
whole configuration at once), from the times of its files. After: runs of commit caf1253 (ss_cold,
ff_cold) and 4255160 (the other corners and the fault), which hold the same tree, two model
benches or decks at once on the shared machine.

| part | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| switch deck | 221 → 210 | 218 → 209 | 205 → 198 | 211 → 212 | 221 → 211 |
| hold deck | 34 → 35 | 37 → 43 | 34 → 34 | 34 → 38 | 36 → 44 |
| loop deck | 55 → 54 | 148 → 162 | 53 → 55 | 49 → 51 | 55 → 62 |
| noise deck | 51 → 54 | 53 → 55 | 50 → 55 | 51 → 56 | 55 → 57 |
| fitting and the model's build | 3 → 4 | 3 → 4 | 3 → 4 | 4 → 4 | 3 → 4 |
| short record | 1 → 0.5 | 1 → 0.4 | 1 → 0.5 | 1 → 0.4 | 1 → 0.5 |
| long record | 44 → 26 | 45 → 27 | 43 → 26 | 42 → 25 | 44 → 30 |
| the mechanisms' records | 3 → 3 | 3 → 4 | 4 → 3 | 4 → 2 | 3 → 4 |
| whole bench | 412 → 385 | 508 → 504 | 393 → 375 | 396 → 388 | 418 → 413 |
| under the clamp fault | 366 → 212 | | | | |

The switch record is 84 periods instead of 91: vcmi's window starts at sample 14 at most on the
CI records, and its law needs 64 samples after that. In two-bench conditions the switch deck took
208 s for 91 periods and 210 s for 84, so the saving lies within the spread of this shared
machine. The model's input steps near the sampling edge are 25 ps instead of 10 ps, which moves
every figure by at most 0.001 dB at the five corners and takes the long record from 44 to about
26 s. Each deck is fitted before the next is simulated, which ends a faulted run after its first
deck. The loop and noise decks are the project's own benches and were left as they are; the loop
deck's gain sweep takes about 100 s more at ss_cold than elsewhere. KLU was tried on the switch
deck and took 270 s, as the default solver did beside it.

### Agreement at ss_cold and ff_cold

| corner | model sfdr_db | transistors, sfdr bench of 9cacfc0 | gap, dB |
|---|---|---|---|
| tt | 90.70 (c_tt) | 89.70 | 1.00 |
| ss_cold | 78.20 (a_ss_cold) | 81.62 | 3.43 |
| ss_hot | 78.91 (c_ss_hot) | 79.75 | 0.84 |
| ff_hot | 102.77 (c_ff_hot) | 102.94 | 0.18 |
| ff_cold | 103.04 (a_ff_cold) | 99.41 | 3.63 |

The transistors' third harmonic led the model's by 30 to 40° at every corner (transistors 134 to
151°, model 168 to 179°, in the phase of the harmonic less three times the fundamental's). Three
attempts:

1. The input node draws more than the sampling switch's current through the 50 Ω source: Cb's
   plate branch and the wires, 0.27 to 0.28 pF with a curvature of −0.16 and −0.17 pF/V² at tt
   and ff_cold and +0.09 pF/V² at ss_cold. The
   model now takes that current as C(x) dv/dt with C quadratic in the level, fitted under the
   settled rule, as a mechanism of its own (hd3_input_dbc, −108 dBc at tt and ff_cold, at +90°
   where the switch's Ron(v) sits at −93°). Gaps 3.43 dB at ss_cold and 3.63 dB at ff_cold (were
   3.43 and 5.47), runs a_ss_cold and a_ff_cold. Kept.
2. The switch deck on the whole circuit, with the amplifier, the output loads and the wire loads,
   in case the charge that the top plates trade with vcmi depends on the amplifier's inputs and
   its virtual ground in hold. The laws moved by under 2 % (vcmi law −1.128 and −5.849 mV/V²
   against −1.145 and −5.896 at ss_cold). Model sfdr 78.09 dB at ss_cold and 102.74 dB at
   ff_cold, gaps 3.54 and 3.33 dB (runs b_ss_cold and b_ff_cold, commit 4a51e98), with the deck at
   280 s against 210 s. Not kept.
3. The whole-circuit switch deck with its outputs saved (runs diag_ss_cold and diag_ff_cold, the
   deck of 4a51e98). At ss_cold the output at the end of hold has a third harmonic of −78.8 dBc
   at 166°, where the model gives −78.2 dBc at 174°. Counted as the sfdr bench counts it, 64
   samples from 1.2 µs, the same record reads 81.75 dB; from 1.6, 2.0 and 2.4 µs it reads 78.47,
   78.67 and 79.01 dB. The vcmi law settles at sample 14 at ss_cold (1.9 µs), so the sfdr bench
   counts samples while vcmi still settles, and its 81.6 dB is about 3 dB above the settled
   circuit, which the model matches within 0.3 to 0.8 dB. At ff_cold the record reads 101.1 dB
   from 1.2 µs, with a 0.5 ns step limit where the sfdr bench has 1 ns, and 100.9, 101.8 and
   103.5 dB from 1.6, 2.0 and 2.4 µs. Near −100 dBc the transistor figure moves by 2 to 4 dB with
   the step limit and the window, which is the size of the gap. No model change. The same deck at
   ss_hot (run diag_ss_hot, header of c_ss_hot) reads 79.26 dB from 1.2 µs, against the sfdr
   bench's 79.75 dB, and 77.00, 77.30 and 77.88 dB from 1.6, 2.0 and 2.4 µs. The worst corner's
   settled SFDR is therefore about 77.3 dB rather than 79.8 dB, still 11 dB above the limit, and
   the model's 78.9 dB lies 1.0 to 1.9 dB above the settled windows.

Both goals stay on the pending list with the kept model's figures: 3.43 dB at ss_cold and 3.63 dB
at ff_cold. Starting the sfdr bench's count after vcmi has settled (2.0 µs or later, about 0.8 µs
more of simulation) would lower the transistor figure to about 78.7 dB at ss_cold and 77.3 dB at
ss_hot, still above 66 dB, and the figures still creep by up to 0.6 dB between the windows from
2.0 and 2.4 µs. The sfdr bench now counts its 64 samples from 2 µs; on the gain-boosted circuit
it reads 77.1 dB at ss_hot and 77.9 dB at ss_cold (signoff sim at 8696d41), against 79.6 dB at
ss_hot from 1.2 µs on the same circuit.

## Gain-boosted stage: start-up

Figures from `signoff sim` runs with the extracted pair on 2026-12-26, on commits adeda5f and
52a31c6, whose amplifier is that of 77a84ca, before the PMOS cascodes' gates were lifted.

- The boosters come up from the supply ramp at every corner and crossing. After start-up the load
  drains sit 0.46 mV (ff_hot) to 8.3 mV (ss_bcs) below vbref, which is the boosters' systematic
  offset, not a railed booster (that would leave a drain 0.2 V off).
- With both booster outputs held at ground through the first five holds, the cascodes are off,
  both first-stage outputs sit at the supply and the drivers pull both outputs to about 10 mV, so
  the stage and its common-mode loop have no gain. Held at the supply, the load drains follow the
  first-stage outputs to 0.35 to 0.43 V. After the release both boosters are back within 5 mV of
  their settled output in 131 to 283 ns, and the drains end where the function bench finds them.
  No start-up device is needed on the boosters.
- The booster outputs are kicked by up to 26 mV at every clock edge in steady state, so recovery
  is read at the end of each hold and at each sampling edge, never on the continuous waveform,
  which would read the kicks as a stage that never settles.
- On the present amplifier the `.ci/run` of commit debd09d reads 432 and 383 ns from ground and
  132 and 83 ns from the supply at ss_cold and ss_hot.

## Gain-boosted stage: what is left open

- The loop's 45 MHz at ss_hot (row ugf_12b). Each step of the tail current was also a step of
  power at tt, whose 12-bit plan allows 2.1 mW. Recorded attempts, loop bench at ss_hot, power from
  the function bench at tt: a tail at 333 µA at ss_hot gave 40.3 MHz (run V1); 470 µA at tt with
  56 second-stage fingers gave 43.0 MHz at 2.127 mW (R); 450 µA at tt with 55 fingers gives
  42.2 MHz at 2.081 mW (PG2, `.ci/run` of 169c649: 41.8 MHz). 45 MHz needs about 8 % more tail
  current, about 43 µW. Fewer second-stage fingers to pay for it lowered pm_dm at ff_hot below
  60° at 52 fingers (S). Settling to 122 µV reads 25.7 ns at ss_hot all the same.
- The model's agreement at ff_hot. The `.ci/run` of commit 169c649 reads 105.5 dB for the model
  and 99.8 dB for the sfdr bench (5.73 dB). The sfdr bench with a 0.5 ns step limit in place of
  1 ns reads 103.3 dB at ff_hot and 88.4 dB at tt (88.4 dB with 1 ns), `signoff sim` on a copy of
  169c649 (runs FS): near −100 dBc the transient's step sets the transistor figure, which would
  leave a 2.2 dB gap. A 0.5 ns step on every sfdr run (five corners and sixteen mismatch seeds)
  would take CI past its 30 minutes, so the bench keeps 1 ns and the goal stands on the pending
  list. At ss_cold the agreement is now met (0.37 dB), with the sfdr bench counting from 2 µs.
- The first-stage common-mode loop at the crossings. On the amplifier of 77a84ca pm_cm1 read 59.5°
  at ff_low_hot and 57.5° at ss_bcs. Part of the loss comes through vbref, which both boosters'
  reference gates load: in a copy of the loop bench with an ideal 2 pF from vbref to ground it
  rose to 61.6 and 58.6°, but the booster loops crossed over at 107 and 143 MHz and
  boost_below_pole fell to 0.99 and 0.72. 1 pF of cap_cmim on vbref with 30 µA boosters (run CV)
  gave 62.0° at ff_low_hot but 59.2° at ss_bcs, where boost_below_pole fell to 0.79, and was not
  kept. With the PMOS cascodes' gates lifted, pm_cm1 reads 61.1° at ff_low_hot (run CX).
- The loop bench at ss_bcs. On the amplifier of the CI run its hold operating point lands 39 mV
  off the transient's output common mode (run CX), so it gives no figure there; on the amplifier
  of 77a84ca it did.
