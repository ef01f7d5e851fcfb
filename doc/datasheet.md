# Datasheet: gate-boosted track-and-hold, IHP SG13G2, 1.2 V

Fully differential track-and-hold for the column ADC of an image sensor. It samples a 1 Vpp
differential input at 10 MS/s on bottom-plate capacitors through gate-boosted NMOS switches and
holds it by flipping the capacitors around a two-stage Miller amplifier that drives 1 pF per side.

The core of the switch pair (swpair) is drawn, and every whole-circuit figure on this page is
simulated with its extracted netlist (capacitance only), while the other blocks (swtiming, holdsw,
ota with its boosters, bias, clkgen) are schematics with estimated wire loads on every net between
blocks and the kit's junction areas. Such a figure is marked **extracted pair**. Figures marked
**model** come from the real-number model, whose parameters the same run takes from block
simulations. The figures come from one run of `.ci/run` on a clean clone of commit debd09d with an
empty HOME on 2026-12-26, which ran `signoff run` on both configurations at the five corners below,
unless a section names another run. signoff's own table labels the whole-circuit rows "on the
schematic", since not every cell is extracted; its logs name the extracted devices. Noise is an
estimate from `.noise`, as the specification defines it, because ngspice has no periodic noise
analysis.

## Conditions

| item | value |
|---|---|
| devices | sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, rsil, rhigh |
| supply | 1.2 V (1.08 to 1.32 V) |
| supply ramp from 0 V | 200 ns or slower; a 10 ns ramp fails the 1.37 V device-voltage limit at the bias start-up device (Design review, G1) |
| temperature | −20 to 85 °C |
| clock | 10 MHz, 50 % duty, from the bench through 50 Ω |
| input | 0.6 V common mode, 1 Vpp differential, through 50 Ω |
| common-mode reference vcm | 0.6 V from the bench through 100 Ω |
| load | 1 pF cap_cmim per side, plus 20 fF of wiring |
| sampling capacitor | 3 pF per side (12 × 250 fF) |
| boost capacitor | 1.5 pF per side (6 × 250 fF) |

Five corners bound the ranges, and every row is judged at each of them.

| corner | devices | supply | temperature | resistors and capacitors | what it bounds |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 °C | typical | typical figures, power, the model's locked agreement |
| ss_cold | ss | 1.08 V | −20 °C | wcs | headroom, where thresholds are highest |
| ss_hot | ss | 1.08 V | 85 °C | wcs | speed and tracking linearity |
| ff_hot | ff | 1.32 V | 85 °C | bcs | gain and noise |
| ff_cold | ff | 1.32 V | −20 °C | bcs | device voltage, with the fastest edges at the highest supply |

## Pins (circuits/trackhold.sp)

| pin | direction | what it is |
|---|---|---|
| inp, inn | in | differential input |
| outp, outn | out | held differential output, valid at the end of phi2 |
| clk | in | bench clock; high is track |
| vcm | in | output common-mode reference, 0.6 V |
| vdd, vss | supply | 1.2 V and ground |

## Figures at every corner

Extracted pair, `.ci/run` of commit debd09d. The step bench tracks for 50 ns and holds for 200 ns
(a 250 ns period), so that the final value of each hold is known; the settling rows are read from
the rise of phi2. The sfdr bench counts its 64 samples from 2 µs, after vcmi has settled from
power-up.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| held output minus sampled input (function), mV | ≤ 10 | 1.11 | 1.64 | 1.63 | 0.94 | 0.88 |
| SFDR, fin = 31/64 · fs, 64 samples from 2 µs (sfdr), dB | ≥ 66 | 88.4 | 78.0 | 77.1 | 99.8 | 98.7 |
| settling to 0.1 % after a 1 V step (settle), ns | ≤ 40 | 18.3 | 27.7 | 23.7 | 19.2 | 16.3 |
| phase margin, differential loop (pm_dm), ° | ≥ 60 | 65.8 | 66.6 | 68.2 | 61.1 | 62.5 |
| phase margin, CMFB loop (pm_cm), ° | ≥ 60 | 78.7 | 75.6 | 81.2 | 76.0 | 74.6 |
| phase margin, first-stage CM loop (pm_cm1), ° | ≥ 60 | 67.9 | 68.8 | 71.4 | 61.8 | 62.6 |
| bias start-up, to 90 % (startup), µs, bias block alone, schematic | ≤ 10 | 0.037 | 0.051 | 0.065 | 0.040 | 0.023 |
| output noise at 85 °C, estimate (noise), µVrms | ≤ 150 | 133.0 | 124.3 | 124.3 | 146.4 | 146.4 |
| output common mode, distance from 0.6 V (vocm), mV | ≤ 20 | 2.9 | 7.4 | 6.2 | 1.4 | 2.5 |
| largest device voltage, function bench (stress), V | ≤ 1.37 | 1.2333 | 1.1735 | 1.1626 | 1.3538 | 1.3552 |
| largest device voltage, steps (stress_step), V | ≤ 1.37 | 1.2290 | 1.1619 | 1.1501 | 1.3538 | 1.3552 |
| largest forward junction bias after start-up (junction), V | ≤ 0.3 | 0.171 | 0.190 | 0.176 | 0.159 | 0.163 |
| the same under steps (junction_step), V | ≤ 0.3 | 0.170 | 0.189 | 0.176 | 0.159 | 0.162 |
| the switch pair alone under steps (swpair_junction), V | ≤ 0.3 | 0.157 | 0.156 | 0.151 | 0.155 | 0.156 |
| loop unity-gain frequency (project row ugf), MHz | ≥ 41 | 63.7 | 47.7 | 41.8 | 80.2 | 94.3 |
| rail overshoot, function bench (project row overshoot), mV | ≤ 20 | 28.6 | 39.8 | 28.7 | 27.5 | 28.9 |
| rail overshoot, steps (project row overshoot_step), mV | ≤ 20 | 28.2 | 39.8 | 28.7 | 26.9 | 29.0 |
| charging PMOS junction current on a 200 ns ramp (project row ramp_junction), nA | ≤ 1000 | 0.018 | 0.04 | 5 | 0.012 | 1.7e-05 |
| the same on a 1 µs ramp (project row ramp_junction_slow), nA | ≤ 1000 | 0.00057 | 0.001 | 0.23 | 0.00048 | 3.6e-07 |
| settling to 122 µV after a 1 V step (project row settle_12b), ns | ≤ 40 | 24.3 | 31.0 | 25.7 | 20.3 | 18.0 |
| lowest DC gain over ±0.25 V per side (project row gain_min), dB | ≥ 80 | 88.0 | 87.2 | 82.0 | 85.5 | 89.6 |
| booster loops' phase margin (project row pm_boost), ° | ≥ 60 | 72.8 | 74.4 | 72.3 | 70.2 | 73.3 |
| booster crossover over the loop's (project row boost_above_loop) | ≥ 1 | 1.36 | 1.80 | 1.63 | 1.04 | 1.14 |
| second pole over the booster crossover (project row boost_below_pole) | ≥ 1 | 1.33 | 1.11 | 1.28 | 1.43 | 1.39 |
| load drains off vbref after the supply ramp (project row boost_reg), mV | ≤ 10 | 4.98 | 8.28 | 4.78 | 0.58 | 5.11 |
| power at 10 MS/s (power), mW | ≤ 2.2 at tt | 2.08 | | | | |
| SFDR of the model, 64 samples, no noise (model_sfdr and project rows), **model**, dB | ≥ 66 | 91.2 | 78.3 | 79.4 | 105.5 | 104.0 |

In the fixed-seed mismatch run of 8 samples at tt, SFDR reads 85.5 dB at worst (sfdr_mismatch,
limit 66 dB) and the output common mode 4.4 mV (project row vocm_mismatch, limit 20 mV); at ss_cold
the output common mode reads 9.0 mV at worst (project row vocm_mismatch_ss_cold). The stretch row
(SFDR ≥ 72 dB at tt) reads 88.4 dB. Power is the specification's condition only at tt (1.29,
1.43, 3.21 and 3.13 mW at ss_cold, ss_hot, ff_hot and ff_cold are for reference). The plan's
budgets are rows of the project: settling at ss_hot within 34 ns (settle_budget, 23.7 ns), the
largest device voltage within 1.35 V (stress_budget and stress_step_budget), every node that swings
rail to rail within 20 mV of its rail (overshoot and overshoot_step) and the loop's 45 MHz at
ss_hot for 12-bit settling (ugf_12b). Three of these are not met and stand on the pending list,
each after three recorded attempts (design notes): the largest device voltage exceeds 1.35 V by
about 5 mV at ff (xc5n in swtiming), some twenty nodes of clkgen and swtiming overshoot a rail by
20 to 40 mV, each kicked past its rail by its own input edge, and the loop crosses over at 41.8 MHz
at ss_hot, where 45 MHz would take power at tt past 2.1 mW.

## Power-up

The supply ramps from 0 V with every whole-circuit bench, and the ramp bench reads power-up from
t = 0 on a 200 ns and a 1 µs ramp, with the clock starting 300 ns after the supply is up. While
Cb's top plate lags the rising supply, the charging PMOS's drain diffusion on vdd stands forward
of its n-well on that plate until its channel conducts. The bench gives that forward bias, the
time it stays above 0.3 V, and the junction current from the kit's ideal diode law
(saturation current densities idsatrbot and idsatrsti of sg13_lv_pmos, scaled with the square of
n_i) for the drawn diffusion of 0.68 µm² and 4.68 µm. A replica of that diffusion in the deck,
whose well follows the same waveform, carries the kit model's whole current, displacement
included. Its current at the peak of the forward bias, logged beside the figures (at most 28 nA,
at ss_hot on the 200 ns ramp, mostly the displacement of the ramp itself), bounds the conduction from above.

| figure, extracted pair | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| peak forward bias, 200 ns ramp, V | 0.528 | 0.659 | 0.555 | 0.372 | 0.489 |
| time above 0.3 V, 200 ns ramp, ns | 45.8 | 77.1 | 58.9 | 18.3 | 32.2 |
| junction current at the peak, 200 ns ramp, nA | 0.017 | 0.036 | 4.8 | 0.012 | 1.5e-05 |
| charge passed, 200 ns ramp, fC | 0.00012 | 0.00022 | 0.043 | 0.00011 | 8.4e-08 |
| peak forward bias, 1 µs ramp, V | 0.439 | 0.580 | 0.461 | 0.272 | 0.407 |
| time above 0.3 V, 1 µs ramp, ns | 80.5 | 266.2 | 109.5 | 0.0 | 56.7 |
| junction current at the peak, 1 µs ramp, nA | 0.00055 | 0.00095 | 0.22 | 0.00049 | 3.4e-07 |
| charge passed, 1 µs ramp, fC | 1.6e-05 | 2.3e-05 | 0.0085 | 2.1e-05 | 7.8e-09 |

The junction passes at most 4.8 nA (ss_hot, 200 ns ramp), far below the 1 µA at which
Cb's top plate would need a power-up path, so none is added. The log of each run names the
worst forward junction of the whole circuit during power-up, which is this PMOS (the p side's,
x50 of the extraction) at every corner.

### Booster start-up

Each booster holds its load drain (bp, bn) at vbref, and a booster whose output rails at power-up
would hold its cascode off, so that the first stage and its common-mode loop have no gain. Two
checks are made with the extracted pair, the real clock, 50 Ω input sources and the ADC's 1 pF per
side.

The function bench starts the whole circuit from 0 V and reads each load drain against vbref at the
end of every hold after 2 µs (boost_reg_mv). A regulated drain sits within a few mV of vbref, and a
railed booster leaves it 0.2 V off.

The boost_start_gnd and boost_start_vdd benches are copies of the function bench in which a bench
switch of 10 Ω holds both booster outputs (casp and casn) at ground, or at the ramping supply, from
t = 0 through the first five holds. The switches open at 1.02 µs, 18 ns into a track phase. The
recovery time (recover_ns) runs from the release until every later value of each booster output,
read at the end of each hold and at each sampling edge, stays within 5 mV of its last value at the
same phase. The outputs are read at these instants because the clock edges kick them by up to
26 mV in steady state, so the figure is the first such instant, and phases are 50 ns apart. The
regulation figure (boost_reg_mv) is read as in the function bench, from 2.5 µs to the end of the
record at 3.53 µs. The rail cases run at ss_cold and ss_hot in CI, where the stage recovers
slowest, and at the crossings outside it.

| figure, `.ci/run` of debd09d | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| load drains off vbref after the supply ramp (function, project row boost_reg), mV | ≤ 10 | 4.98 | 8.28 | 4.78 | 0.58 | 5.11 |
| outputs held at ground: recovery to 5 mV (project row boost_recover_gnd), ns | ≤ 1000 | | 432 | 383 | | |
| outputs held at ground: load drains off vbref at the end (project row boost_reg_gnd), mV | ≤ 10 | | 8.28 | 4.78 | | |
| outputs held at the supply: recovery to 5 mV (project row boost_recover_vdd), ns | ≤ 1000 | | 132 | 83 | | |
| outputs held at the supply: load drains off vbref at the end (project row boost_reg_vdd), mV | ≤ 10 | | 8.28 | 4.78 | | |

With both outputs held at ground the cascodes are off, bp and bn sit at 0 V, both first-stage
outputs sit at the supply, and the drivers hold both outputs near ground. With both held at the
supply the cascodes are fully on and the load drains follow the first-stage outputs. In either case
the boosters return to their operating point within 0.45 µs, and the load drains end where the
function bench finds them. The remaining 0.6 to 8.3 mV is the boosters' systematic offset, which
is largest with slow devices at −20 °C. No start-up device is needed on the boosters.

## Hold-phase noise

The noise row is the root sum of the sampled noise of the track state and the amplifier noise of
the hold state, each integrated from `.noise` at 85 °C from 1 kHz to 100 GHz. The noise bench also
splits the hold-state term by source group, adding the output noise of every noise source of every
device, and fails unless the groups add up to the total within 10 %. Extracted pair, the same CI
run, in µV rms.

| term | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| sampled (track state, across Cs) | 57.2 | 54.7 | 54.7 | 60.0 | 60.0 |
| hold state, of which | 120.1 | 111.6 | 111.6 | 133.5 | 133.5 |
| input pair | 66.3 | 60.7 | 60.7 | 75.3 | 75.3 |
| first-stage loads | 53.8 | 49.5 | 49.5 | 59.0 | 59.0 |
| second stage | 58.3 | 54.5 | 54.5 | 63.8 | 63.8 |
| zero resistors | 44.4 | 42.4 | 42.4 | 47.0 | 47.0 |
| flip-around gates | 21.2 | 24.4 | 24.4 | 21.0 | 21.0 |
| boosters | 30.8 | 26.0 | 26.0 | 39.0 | 39.0 |
| the rest | 18.6 | 16.7 | 16.7 | 20.9 | 20.9 |
| total (noise row, limit 150) | 133.0 | 124.3 | 124.3 | 146.4 | 146.4 |

The noise row runs at 85 °C at every corner, so ss_cold repeats ss_hot and ff_cold repeats
ff_hot. The input pair is the largest share. The boosters' noise reaches the output because each
booster moves its load drain, whose capacitance then carries the noise current into the cascode;
at ff_hot they add 39 µV in quadrature. Cc is 4.9 pF and the zero resistor is rsil, about 500 Ω at tt.

## Output common mode

The SC-CMFB sets the output common mode at the end of hold, where the ADC takes it. The plan's
budget is 10 mV at every corner and in the mismatch run, and the row's limit is 20 mV. The figure
reached is given in the table above for each corner (function bench) and for the mismatch runs.
With the gain-boosted first stage it reads up to 7.4 mV at ss_cold (9.0 mV in the worst mismatch
seed there), where it read 1.3 mV before; the cause was not traced in this run.

The CMFB's control node is the reference gate of the first-stage common-mode loop, and the output
loads sit on vbcm like their replica. A higher output common mode raises the control, the
first-stage loop raises the drivers' gates, and the drivers pull the outputs back down, so the
output common mode is held through the drivers' gm and the Miller capacitors as the differential
mode is. The first-stage loop's branch runs at 120 µA, with its mirror master scaled, so that
the master's pole stays above the loop's crossover with the larger load gates of the repaired
first stage.

What is left is mostly static. The refresh capacitors hold the sense capacitors at vcm − vref, so
offsets between the driver replica and the drivers, between the vbcm replica and the loads, and in
the first-stage loop reach the output about one to one. The replicas and the first-stage mirror
master are 2 × 2 stacks, four times the area. The driver replica is 13 % wider than one driver
finger: 10 % for the drivers' channel-length modulation and 3 % that centres the nominal.

## Amplifier

The first stage is a PMOS-input telescopic stage whose NMOS cascodes are regulated (gain-boosted).
Its tail runs at 450 µA at tt (320 µA at ss_hot) from a diode of its own at half the bias unit's
density, which the common-mode branch's tail shares. The PMOS cascodes (134.4u/0.7u) have their
gates about 45 mV above ground, at the foot of the divider that makes vbref. The NMOS cascodes are
short (190u/0.25u) for a low Vdsat, and each is driven by a booster that holds its load drain at
vbref. The second stage has 55 driver and load fingers, Cc is 4.9 pF, and the zero resistor is
rsil, about 500 Ω at tt. rsil's resistance rises with temperature and at wcs, so the zero adds lead
at ss_hot, where the loop is slowest, and little at ff_cold, where it is fastest.

Boosting the NMOS side alone raises the first stage's output resistance by at most
1 + R_up/R_down, where R_up is the PMOS side. The PMOS cascode is therefore wide enough to lift the
pair clear of its Vdsat, which raises R_up, and long enough (0.7u) to keep it above R_down; at 1u
its source node's pole cost 8° of pm_dm at ff_hot (design notes).

### Boosters

| device | size | what sets it |
|---|---|---|
| tail | 14u/0.5u, 4 fingers, 3.5 bias units (37 µA at tt) | gm for a loop crossover above the main loop's at every corner, within 80 µA for both |
| input pair (xref, xsense) | 16u/1u, 4 fingers each, wells on vdd | the input sits near 0.2 V, so the pair is PMOS; the body effect lifts its common source for the output's swing |
| mirror (xdiode, xsink) | 4u/2u | output resistance |

Each booster is a single-ended five-transistor amplifier, so the two need no common-mode loop of
their own. Its input is the load drain (bp, bn), its reference vbref, and its output the cascode's
gate (casp, casn). vbref is 0.53 of a driver finger's gate voltage, the first-stage output level
that the CMFB sets, so each load drain sits midway between its load's Vdsat and its cascode's at
every corner (0.18 to 0.23 V). The output swings only as far as the cascode's gate needs: the
booster's common source lies one Vsg above vbref, and the mirror pulls no lower than the gate
that keeps the load drain at vbref. The two boosters draw about 74 µA at tt (3.5 bias units each,
whose unit runs near 10.5 µA there), within the 80 µA that the plan allows them, and vbref's branch
5 µA more.

The window of each booster loop lies above the differential loop's unity-gain frequency (β·f_u)
and below the amplifier's second pole, read as the frequency where the differential loop's phase
reaches −135°. The loop bench opens each booster loop at its booster's output by Tian's method in
the whole circuit's hold state.

### Stack budget

Five devices stack in the first stage: tail, input pair, PMOS cascode, NMOS cascode and load. The
block bench ota_op reads each device's Vds and Vdsat (the model's vdss) in the whole circuit's
mid-scale hold state, with the margin |Vds| − Vdsat in bold. Runs of `signoff sim
signoff/trackhold.toml ota_op` at each corner, and of crossings/trackhold.toml at ff_low_hot, on
commit 8696d41 (the amplifier of the CI run), extracted pair, in mV:

| device, Vds / Vdsat / margin in mV | tt | ss_cold | ss_hot | ff_hot | ff_cold | ff_low_hot |
|---|---|---|---|---|---|---|
| tail (xtail) | 251 / 156 / **95** | 197 / 126 / **71** | 212 / 168 / **45** | 311 / 190 / **121** | 304 / 150 / **154** | 265 / 184 / **81** |
| input pair (xinp) | 293 / 163 / **131** | 218 / 132 / **86** | 227 / 174 / **53** | 367 / 199 / **168** | 353 / 158 / **195** | 222 / 193 / **30** |
| PMOS cascode (xcpp) | 276 / 185 / **91** | 249 / 146 / **103** | 258 / 193 / **65** | 292 / 232 / **60** | 289 / 186 / **103** | 258 / 219 / **40** |
| NMOS cascode (xcnp) | 180 / 123 / **58** | 197 / 100 / **97** | 181 / 136 / **45** | 168 / 147 / **21** | 178 / 112 / **67** | 158 / 146 / **12** |
| NMOS load (xldp) | 200 / 137 / **63** | 220 / 111 / **109** | 201 / 154 / **47** | 183 / 171 / **12** | 196 / 126 / **70** | 177 / 166 / **10** |
| booster tail | 414 / 189 / **225** | 264 / 156 / **108** | 306 / 200 / **106** | 566 / 227 / **339** | 533 / 183 / **350** | 376 / 221 / **154** |
| booster output PMOS (xsense) | 227 / 185 / **42** | 165 / 151 / **14** | 215 / 195 / **20** | 290 / 226 / **63** | 238 / 183 / **55** | 255 / 217 / **38** |
| booster output NMOS (xsink) | 559 / 222 / **337** | 651 / 174 / **476** | 559 / 243 / **315** | 464 / 289 / **176** | 549 / 211 / **338** | 450 / 278 / **172** |

| level, V | tt | ss_cold | ss_hot | ff_hot | ff_cold | ff_low_hot |
|---|---|---|---|---|---|---|
| pair common source (s) | 0.949 | 0.883 | 0.868 | 1.009 | 1.016 | 0.815 |
| pair drain (ap) | 0.656 | 0.665 | 0.640 | 0.643 | 0.663 | 0.593 |
| first-stage output (o1p) | 0.380 | 0.416 | 0.382 | 0.351 | 0.374 | 0.335 |
| load drain (bp) | 0.200 | 0.220 | 0.201 | 0.183 | 0.196 | 0.177 |
| vbref | 0.205 | 0.228 | 0.206 | 0.183 | 0.201 | 0.177 |
| cascode gate (casp) | 0.559 | 0.651 | 0.559 | 0.464 | 0.549 | 0.450 |

Every stacked device keeps at least 50 mV where the supply allows, with these exceptions:

- At ss_hot (1.08 V, 85 °C) the five Vdsats add to 825 mV, which leaves 255 mV for five margins.
  The tail, the NMOS cascode and the load keep 45 to 48 mV, and the pair and the PMOS cascode 53
  and 65 mV.
- At ff_hot the NMOS cascode and the load keep 21 and 12 mV. The first-stage output sits at the
  drivers' gate voltage, 0.351 V, and the two NMOS Vdsats take 318 mV of it. The PMOS side has
  room at 1.32 V, but the PMOS cascode's margin is its gate-source voltage less the output level,
  so a higher output level takes from that cascode (60 mV).
- At ff_low_hot, a crossing, the five Vdsats add to 908 mV of 1.08 V, and the pair, the PMOS
  cascode and both NMOS devices keep 10 to 40 mV.
- The booster's output PMOS (xsense) keeps 14 mV at ss_cold and 20 mV at ss_hot, where the cascode
  gate sits highest below the booster's common source. It lowers that booster's gain there, and
  gain_min still reads 87.2 and 82.0 dB.

In the +0.25 V per side hold state the stack's margins move by up to 12 mV (the NMOS cascode on the
low side: 33 mV at ss_hot, 11 mV at ff_hot), and the output load on the high side (xlop) keeps 15 mV at ss_hot and goes 14 mV into triode at ff_low_hot, which sets the gain at the
ends of the swing.

The wider tail, the lifted PMOS cascode gates and the boosters changed the noise by −0.8 µV at
ff_hot overall (146.4 against 147.2 µV): the input pair's share fell with its larger current, and
the boosters added 39 µV in quadrature.

## 12-bit settling

The gain-boosted first stage is there for settling to 12 bits. Four rows of the project judge it
at every corner, with two rows on the boosters' window and one on the loop's speed at ss_hot. None
is locked. Extracted pair, `.ci/run` of commit debd09d:

| figure | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| settling to 122 µV, 0.0122 % of the 1 V step (settle_12b, step.settle12_ns), ns | ≤ 40 | 24.3 | 31.0 | 25.7 | 20.3 | 18.0 |
| settling to 0.1 % (settle, for comparison), ns | ≤ 40 | 18.3 | 27.7 | 23.7 | 19.2 | 16.3 |
| lowest DC gain over ±0.25 V per side (gain_min, loop.gain_min_db), dB | ≥ 80 | 88.0 | 87.2 | 82.0 | 85.5 | 89.6 |
| DC gain at mid-scale (loop.gain_0mv_db), dB | | 89.1 | 88.8 | 85.0 | 86.6 | 90.4 |
| lowest phase margin of the booster loops (pm_boost, loop.pm_boost_deg), ° | ≥ 60 | 72.8 | 74.4 | 72.3 | 70.2 | 73.3 |
| booster loops' unity-gain frequency, lowest and highest (loop.ugf_boost_mhz, ugf_boost_max_mhz), MHz | | 86.9, 87.6 | 86.1, 86.6 | 68.4, 69.4 | 83.0, 84.6 | 108.0, 108.8 |
| differential loop's unity-gain frequency, β·f_u (loop.ugf_mhz), MHz | ≥ 45 at ss_hot (ugf_12b) | 63.7 | 47.7 | **41.8**, pending | 80.2 | 94.3 |
| amplifier's second pole, where the loop's phase reaches −135° (loop.second_pole_mhz), MHz | | 116.4 | 96.1 | 88.4 | 120.9 | 151.0 |
| booster crossover over β·f_u, lowest (boost_above_loop) | ≥ 1 | 1.36 | 1.80 | 1.63 | 1.04 | 1.14 |
| second pole over the booster crossover, lowest (boost_below_pole) | ≥ 1 | 1.33 | 1.11 | 1.28 | 1.43 | 1.39 |
| SFDR, 64 samples from 2 µs (sfdr_12b, sfdr.sfdr_db), dB | ≥ 74 | 88.4 | 78.0 | 77.1 | 99.8 | 98.7 |

![settling to 0.0122 % at ss_hot](img/settle12.png)

The curve is the held output's distance from its final value in the step bench's slowest hold at
ss_hot, on a log scale. The output slews for its first 12 to 14 ns, passes the 0.1 % band (dotted) at
23.7 ns and stays within 122 µV from 25.7 ns. It then sits 30 to 40 µV from the value at the end
of the 200 ns hold, with the step near 100 ns where the input flips sign in the middle of the hold.
The settling is budgeted as slewing, booster recovery and linear settling. The booster loops
cross over above the differential loop at every corner, and the curve shows no slow tail after the
linear settling. The slowest figure is at ss_cold (31.0 ns), where the loop crosses over at
47.7 MHz.

What limits each figure:

- settle_12b: slewing and the loop's crossover. The loop crosses over at 41.8 MHz at ss_hot,
  short of the 45 MHz that the budget takes there (ugf_12b, pending after three recorded attempts),
  because the tail current that 45 MHz needs would take power at tt past 2.1 mW. Settling to
  122 µV is still reached in 25.7 ns there.
- gain_min: the ends of the swing at ss_hot, where the output load on the high side keeps 15 mV
  above its Vdsat (Stack budget), and the unboosted PMOS side, whose resistance bounds what the
  boosted NMOS side adds. At ff_low_hot, a crossing, it reads 74.6 dB (Crossings).
- The booster window: at ff_hot the boosters cross over only 4 % above the differential loop and
  the second pole lies 43 % above them. A faster booster would need more than the 37 µA each at tt
  that keeps the IP at 2.08 mW.
- sfdr_12b: the track phase, not the amplifier. The model's split at ss_hot puts the third
  harmonic at −79.8 dBc from the top-plate switches against vcmi and at −115 dBc from the
  amplifier's gain curve (Behavioural model).

The same SFDR in the fixed-seed mismatch run at ss_hot is the make target `make mismatch
CORNER=ss_hot`, outside CI. On commit 8696d41 (the circuit of the CI run, 2026-12-26) its eight
seeds read:

| run | nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| sfdr_db | 77.11 | 77.56 | 74.97 | 77.13 | **74.60** | 78.60 | 75.62 | 78.53 | 77.97 |
| vocm_err_mv | 6.09 | 4.14 | 6.61 | 5.95 | 6.75 | 4.37 | 7.57 | 3.63 | 6.77 |

The worst seed reads 74.60 dB, 0.6 dB above the 74 dB of sfdr_12b.

## Behavioural model

The model (model/trackhold.sv, real-number SystemVerilog run in Icarus) is the command bench
`model`. At the corner it runs, it simulates the blocks with the extracted pair, one deck at a
time, and fits each deck's parameters before the next deck runs: the sampling network in track
under the sfdr bench's input for 84 periods with a DC sweep of the top-plate switch against vcmi,
full-scale steps through the whole circuit for the slew rate, the loop bench (the whole circuit
in hold, opened at the amplifier outputs) and the noise bench's two states. It then writes the
parameters, runs the model, and prints the figures. No parameter is typed in, except the 50 Ω
source of the bench's conditions.

In track, each bottom plate charges from its source through the sampling switch into the
capacitance behind the switch. The input node also draws C(x)·dv/dt for Cb's plate branch and
the wires, with C quadratic in the level, and that current drops across the source as well. The
switch's resistance is a quadratic in the plate voltage plus a term in the lag of Cb's bottom
plate behind the input, which takes as much from the boost. That plate follows the input through
a transmission gate whose conductance is a polynomial in the level. At the fall of phi1e, each
top-plate switch carries Cs·dv/dt, and its resistance follows vcmi, which at that instant depends
on the input's level and slope. In hold, the held value v solves v + v/(βA(v)) = held, with A(v)
the static gain, and the output slews from zero at the measured rate and then settles with the
loop's unity-gain frequency. With noise, Gaussian samples of the sampled and hold-state sizes are
added with a fixed seed.

Every law is fitted only on the settled part of its record. The law is fitted on the first and on
the second half of the periods that remain after a candidate start, and the record counts as
settled from the first start after which the two halves' predictions differ by no more than a
tenth of the law's effect and the whole window leaves no more than a tenth unexplained. The bench
fails when no start qualifies. The vcmi law needs 64 samples after that start (two periods of the
alias of twice the input frequency), the track-phase laws 48 periods, the slew rate 4 holds whose
halves agree within 1 %. The amplifier's gain is read at nine output levels from −0.5 to +0.5 V
differential, and 1/A(v) is fitted as a quartic under the same residual rule. A Cb bottom plate
whose lag a cubic in the level explains to 90 % is held off the input, and the bench stops with
that cause.

Figures from the model bench and the sfdr bench in the `.ci/run` of commit debd09d:

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| model sfdr_db, 64 samples, no noise, **model** | 91.2 | 78.3 | 79.4 | 105.5 | 104.0 |
| transistors, sfdr bench, extracted pair | 88.4 | 78.0 | 77.1 | 99.8 | 98.7 |
| difference (goal model_sfdr_gap_db at tt, model_sfdr_gap_CORNER_db elsewhere, ≤ 3 dB) | 2.81 | 0.37 | 2.33 | **5.73**, pending | **5.27**, pending |
| long_sfdr_db, 4096 samples with noise, **model** | 91.4 | 78.4 | 79.5 | 91.5 | 93.1 |
| sndr_db, the same record, **model** | 69.3 | 69.8 | 68.7 | 67.7 | 69.3 |
| settle12_residue_uv, worst over the long record, **model**, µV | 0.004 | 0.64 | 4.1 | < 0.001 | < 0.001 |

The model's noise is at the corner's temperature, so its SNDR is not the noise row's 85 °C figure.
settle12_residue_uv is the held output's distance at the end of hold from the value that the
same hold settles to, noise left out. The model's hold settles with one pole after slewing, so the
figure is no estimate of the transistors' settling, and settle_12b is read from the step bench.

The sfdr bench counts its 64 samples from 2 µs, after vcmi has settled from power-up; from 1.2 µs
it read 2 to 3 dB high at the slow corners (design notes). At ff the transistor figure lies near
−100 dBc, where the simulator's step sets it: at ff_hot the sfdr bench reads 99.8 dB with its 1 ns
step limit and 103.3 dB with 0.5 ns (`signoff sim` at 169c649), which would bring the gap to
2.2 dB. Both ff goals stand on the pending list.

Under the planted swtiming fault, which gates the Cb bottom-plate clamp on the wrong phase, the
model bench stops after its switch deck instead of giving a low figure. The clamp holds Cb's
bottom plate at 90 to 151 mV in track, and the bench names that cause. The plate then floats in
hold, so Cb's charge, and with it the switch's gate drive, depends on earlier samples, and the
switch's resistance has no law that the settled-fit rule accepts. With no figure, the fault is not
counted as caught on model_sfdr, and it stands on the pending list; the drawn pair's boost row
still catches it.

### Third harmonic by mechanism

Each mechanism below is the model run with every other mechanism's coefficients set to zero (the
slew rate set to 10^15 V/s), on the 64-sample record without noise; the six add as phasors to
the full model's HD3.

| mechanism, **model**, dBc | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| top-plate switches against vcmi | -91.2 | -79.8 | -79.8 | -107.8 | -106.3 |
| sampling switch Ron(v) | -106.2 | -97.5 | -98.3 | -114.9 | -113.2 |
| input node capacitance C(v) | -108.3 | -113.1 | -119.5 | -110.1 | -107.8 |
| Cb bottom-plate lag | -130.1 | -94.0 | -110.5 | -153.3 | -143.0 |
| amplifier gain curve A(v) | -127.2 | -124.0 | -115.2 | -124.4 | -130.4 |
| slewing in hold | -180.8 | -133.5 | -116.3 | -230.8 | -263.9 |
| all together | -91.2 | -78.3 | -79.4 | -105.5 | -104.0 |

The gain-boosted amplifier took the gain curve's share from −101.4 to −115.2 dBc at ss_hot. The
input node's capacitance beside the switch is 0.27 to 0.28 pF. It curves by −0.13 to
−0.17 pF/V² at tt and ff, which puts its third harmonic at +90°, opposite to that of the switch's
Ron(v), and by +0.09 pF/V² at ss_cold. At ff it comes second to the top-plate switches.

### Parameters

| parameter, **model** | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| sampling switch Ron at mid-scale, Ω | 49.6 | 65.6 | 72.2 | 46.4 | 39.0 |
| its curvature, Ω/V² | 3.0 | 7.5 | 6.8 | 1.2 | 1.5 |
| Cb bottom-plate time constant at mid-scale, ns | 0.14 | 1.2 | 0.43 | 0.041 | 0.047 |
| top-plate switch, Ω | 172.9 | 272.4 | 267.2 | 129.4 | 115.6 |
| its slope against vcmi, Ω/mV | 1.10 | 2.55 | 2.12 | 0.56 | 0.56 |
| vcmi ripple at full scale, mV | 0.54 | 0.79 | 0.95 | 0.17 | 0.21 |
| amplifier gain at mid-scale, dB | 89.1 | 88.8 | 84.9 | 86.6 | 90.4 |
| lowest gain over ±0.25 V per side, dB | 88.0 | 87.2 | 82.0 | 85.5 | 89.6 |
| β | 0.825 | 0.841 | 0.844 | 0.807 | 0.803 |
| loop unity-gain frequency, MHz | 63.7 | 48.2 | 42.3 | 80.5 | 94.3 |
| slew per side, V/µs | 41.9 | 27.1 | 21.9 | 60.8 | 64.9 |
| sampled noise at the corner's temperature, µV | 52.3 | 45.8 | 54.7 | 60.0 | 50.2 |
| hold-state noise at the corner's temperature, µV | 109.4 | 96.0 | 111.6 | 133.5 | 110.9 |

### What limits the agreement

The third harmonic at every corner comes mostly from the top-plate switches against vcmi. The
part of the model that sets it has three simplifications. The vcmi law is memoryless and leaves up
to a tenth of vcmi's variation unexplained. The top switch's resistance comes from a DC sweep,
while the real switch opens on a falling phi1e edge while it carries the signal current. The
charge that the top-plate switches inject as they open is not modelled. The split between the lag
term and Ron(v) is an estimate: the regression gives the lag whatever part of the switch's drop
goes with the current times the lag. With the gain-boosted amplifier the model reads 2.3 to 2.8 dB
above the transistors at tt and ss_hot, where it read within 1.3 dB before. The model's hold
settles with one pole after slewing and carries no booster. What the model lacks at these two
corners was not found in this run.

![model spectrum](img/model.png)

## Switch pair as drawn

![drawn switch pair](img/swpair.png)

The picture is made by `make doc/img/swpair.png` from the GDS that `make layout` writes. The cell
measures 130.3 × 117.0 µm (15 244 µm²). The MIM units sit in an 8 × 8 array on a 14.7 µm pitch,
a 6 × 6 core inside a ring of dummy units whose plates are tied to vss. In the core the p-side and
n-side units alternate along rows and columns. Rows 2 and 3 of the core hold the Cb units, six per
side, and the other four rows hold the Cs units, twelve per side, so the centroid of each of the
four groups lies exactly at the array's centre. Top plates are collected on TopMetal2 lines over
each row and bottom plates on Metal4 lines under it, the p side's to the left and the n side's to
the right. The two sampling switches (8 fingers of 2 µm) and their PMOS and cascodes sit below the
array at its two corners as mirror images, so the routes from inp and inn are equal. The charging
and series PMOS of each side share an n-well of their own, tapped to that side's Cb top plate.

| check (`signoff run signoff/swpair.toml`, in the same CI run) | result |
|---|---|
| DRC, the kit's main and maximal decks | no violation |
| LVS | 44 devices and 14 ports match |
| boost row: lowest boosted Vgs in track over 0.35 to 0.85 V, share of VDD (limit 0.85) | 0.963 (tt), 0.863 (ss_cold), 0.875 (ss_hot), 0.962 (ff_hot), 0.961 (ff_cold) |
| planted fault nwell_on_vdd (layout script ties both wells to vdd) | caught by LVS |
| planted fault clamp_phase (swtiming's Cb clamp gated by trk) | caught by the boost row |

The largest couplings that the extraction gives lie between the two sides: 83 fF between botp and
botn, 58 fF between topp and topn, 41.5 fF between the Cb bottom plates and 29 fF between the Cb top
plates, mostly from neighbouring units of opposite sides (extraction of commit 9dc0334; the
layout has not changed since). The two sides agree within 0.6 fF.

## Crossings

The specification's ranges also allow corners that cross the locked ones, so each block's
shortest bench, the whole-circuit function, step, loop and booster start-up benches and the bias
start-up are run once at the four corners below, outside CI. They are set in
`crossings/trackhold.toml`, which CI does not read, and `make -k -j4 crossings` runs the set. No
HBT is used, so the HBT models stay at typical.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 V | 85 °C | bcs |
| ss_bcs | ss | 1.08 V | −20 °C | bcs |
| ff_wcs | ff | 1.32 V | 85 °C | wcs |
| ss_high_hot | ss | 1.32 V | 85 °C | wcs |

Every table below comes from `make -k -j7 crossings` on commit debd09d (the circuit of the CI
run, 2026-12-26). The switch pair and the whole circuit use the extracted pair; the tables of the
other blocks are schematic. A limit is a row of the locked limits, of the project or of the
crossings configuration, and a budget is from the plan.

The crossings configuration keeps six rows, each met: vocm_ss_bcs (8.2 mV, limit 20 mV),
stress_ss_high_hot (1.3641 V, limit 1.37 V, the largest device voltage of any run here),
pm_cm1_ff_low_hot (61.1°), and pm_boost_ff_low_hot, boost_above_loop_ff_low_hot and
boost_below_pole_ff_low_hot (71.0°, 1.22 and 1.34). Two figures are recorded and not rows. At
ff_low_hot the lowest gain over the swing reads 74.6 dB against the project's 80 dB, because the
five stacked Vdsats take 908 mV of 1.08 V there (Stack budget). At ss_bcs the loop bench gives no
figure: its hold operating point lands 39 mV off the transient's output common mode, so its holders
do not reproduce that state. This is open.

### Whole circuit

Extracted pair, `signoff sim crossings/trackhold.toml` function, step, loop, boost_start_gnd and
boost_start_vdd.

| figure | limit or budget | ff_low_hot | ss_bcs | ff_wcs | ss_high_hot |
|---|---|---|---|---|---|
| held output minus sampled input (function, held_err_mv), mV | ≤ 10 | 1.10 | 1.28 | 1.09 | 1.28 |
| output common mode (function, vocm_err_mv), mV | ≤ 20, budget 10 | 6.8 | 8.2 | 2.7 | 1.0 |
| power (function, power_mw), mW |  | 2.25 | 1.77 | 2.39 | 2.09 |
| load drains off vbref (function, boost_reg_mv), mV | ≤ 10 | 0.83 | 8.44 | 1.47 | 4.27 |
| largest device voltage (function, vmax_v), V | ≤ 1.37, budget 1.35 | 1.1462 | 1.1594 | 1.3580 | 1.3641 |
| largest forward junction bias (function, vfwd_v), V | ≤ 0.3 | 0.158 | 0.188 | 0.158 | 0.171 |
| rail overshoot (function, vover_mv), mV | budget 20 | 27.3 | 44.0 | 25.4 | 26.8 |
| settling to 0.1 % (step, settle_ns), ns | ≤ 40 | 19.5 | 22.0 | 19.3 | 20.3 |
| settling to 122 µV (step, settle12_ns), ns | ≤ 40 | 23.9 | 28.0 | 24.3 | 29.1 |
| largest device voltage (step, vmax_v), V | ≤ 1.37, budget 1.35 | 1.1333 | 1.1471 | 1.3566 | 1.3641 |
| loop unity-gain frequency (loop, ugf_mhz), MHz | ≥ 41 | 63.6 | no figure | 64.3 | 53.2 |
| phase margin, differential (loop, pm_dm_deg), ° | ≥ 60 | 62.4 | no figure | 66.9 | 68.3 |
| phase margin, CMFB (loop, pm_cm_deg), ° | ≥ 60 | 75.5 | no figure | 83.6 | 83.7 |
| phase margin, first-stage CM loop (loop, pm_cm1_deg), ° | ≥ 60 | 61.1 | no figure | 72.0 | 74.1 |
| lowest DC gain over ±0.25 V per side (loop, gain_min_db), dB | project 80 | 74.6 | no figure | 88.7 | 89.7 |
| booster loops' phase margin (loop, pm_boost_deg), ° | ≥ 60 | 71.0 | no figure | 72.1 | 71.7 |
| booster crossover over the loop's (loop, boost_above_loop) | ≥ 1 | 1.22 | no figure | 1.07 | 1.38 |
| second pole over the booster crossover (loop, boost_below_pole) | ≥ 1 | 1.34 | no figure | 1.52 | 1.35 |
| boosters held at ground: recovery (boost_start_gnd, recover_ns), ns | ≤ 1000 | 282 | 282 | 482 | 431 |
| boosters held at the supply: recovery (boost_start_vdd, recover_ns), ns | ≤ 1000 | 131 | 132 | 182 | 182 |

The largest device voltage exceeds the plan's 1.35 V at ff_wcs and ss_high_hot, within the
1.37 V limit. Rail overshoot exceeds the plan's 20 mV at every crossing, as at the corners. At
ff_wcs the booster loops cross over 7 % above the differential loop.

### Bias start-up

Schematic, `signoff sim crossings/trackhold.toml startup`.

| figure | limit or budget | ff_low_hot | ss_bcs | ff_wcs | ss_high_hot |
|---|---|---|---|---|---|
| start-up, slowest of three cases (time_us), µs | ≤ 10, budget 1 | 0.081 | 0.050 | 0.032 | 0.043 |

### Switch pair

Extracted pair with the schematic swtiming, `signoff sim crossings/trackhold.toml swpair_track`
and `swpair_step`.

| figure | limit or budget | ff_low_hot | ss_bcs | ff_wcs | ss_high_hot |
|---|---|---|---|---|---|
| lowest boosted Vgs as a share of VDD (vgs_min_vdd) | ≥ 0.85 | 0.956 | 0.942 | 0.968 | 0.969 |
| on-resistance at mid-rail (ron_mid_ohm), Ω | ≤ 150 | 60.2 | 74.7 | 44.3 | 47.4 |
| Cb bottom plate behind the input (gate_lag_mv), mV | budget ≤ 5 | 0.90 | 38.57 | 0.38 | 1.13 |
| gate-drain at the start of track (vgd_max_v), V | budget ≤ 1.3 | 1.077 | 1.091 | 1.324 | 1.323 |
| series PMOS open before the pull-down (pd_gap_ps), ps | ≥ 200 | 508 | 863 | 405 | 623 |
| largest device voltage (swpair_step, vmax_v), V | ≤ 1.37 | 1.1400 | 1.1418 | 1.3472 | 1.3559 |
| largest forward junction bias (swpair_step, vfwd_v), V | ≤ 0.3 | 0.145 | 0.159 | 0.153 | 0.159 |

At ss_bcs Cb's bottom plate lags the input by up to 39 mV in the row's window against the plan's
5 mV, and the boost stays at 0.94 VDD. At ff_wcs and ss_high_hot the gate-drain voltage at the
start of track is 1.32 V against the plan's 1.3 V, within the 1.37 V limit.

### Flip-around and top-plate switches

Schematic, `signoff sim crossings/trackhold.toml holdsw_ron`.

| figure | limit or budget | ff_low_hot | ss_bcs | ff_wcs | ss_high_hot |
|---|---|---|---|---|---|
| flip switch, worst over 0.35 to 0.85 V (ron_max_ohm), Ω | ≤ 400, budget 200 | 35.5 | 173.3 | 22.6 | 40.4 |
| top-plate switch (ron_top_ohm), Ω |  | 102.6 | 169.8 | 60.3 | 71.2 |

### Amplifier

Schematic, `signoff sim crossings/trackhold.toml ota_ac` and `ota_tran` (the amplifier with its
own flip-around load, not the whole circuit). The phase margin of this bench lies below its 65°
target at ff_low_hot and ss_bcs; the whole circuit's pm_dm at ff_low_hot reads 62.4°.

| figure | limit or budget | ff_low_hot | ss_bcs | ff_wcs | ss_high_hot |
|---|---|---|---|---|---|
| DC gain at mid-swing (gain_db), dB |  | 80.0 | 84.1 | 89.7 | 90.6 |
| DC gain at ±0.25 V per side (gain_end_db), dB |  | 74.7 | 81.7 | 88.2 | 88.8 |
| phase margin (pm_deg), ° | target 65 | 59.9 | 60.7 | 63.7 | 66.6 |
| slew rate per side, 20 to 80 % (slew_vus), V/µs |  | 34.1 | 29.4 | 28.3 | 21.8 |
| settling to 0.1 % (ota_tran, settle_ns), ns |  | 16.9 | 19.2 | 17.4 | 19.1 |
| amplifier current (iota_ua), µA |  | 1988 | 1557 | 1712 | 1500 |

### Bias

Schematic, `signoff sim crossings/trackhold.toml bias_op`.

| figure | limit or budget | ff_low_hot | ss_bcs | ff_wcs | ss_high_hot |
|---|---|---|---|---|---|
| reference current (iref_ua), µA |  | 12.90 | 11.78 | 9.99 | 9.52 |
| block current (ibias_ua), µA | budget ≤ 60 | 66.4 | 56.2 | 55.4 | 50.3 |
| start-up path once started (istart_ua), µA | budget ≤ 1 | 0.23 | 0.21 | 0.36 | 0.27 |
| input common-mode replica (vcmi_v), V |  | 0.390 | 0.319 | 0.624 | 0.566 |

### Clock generator

Schematic, `signoff sim crossings/trackhold.toml clkgen_tran`.

| figure | limit or budget | ff_low_hot | ss_bcs | ff_wcs | ss_high_hot |
|---|---|---|---|---|---|
| non-overlap, phi1 fall to phi2 rise (gap_12_ns), ns | 1 to 3 | 1.57 | 2.09 | 1.81 | 2.02 |
| non-overlap, phi2 fall to phi1 rise (gap_21_ns), ns | 1 to 3 | 1.60 | 2.07 | 1.86 | 2.05 |
| phi1e fall ahead of phi1 (lead_1e_ns), ns | 0.5 to 1.5 | 0.66 | 0.73 | 0.91 | 0.92 |
| slowest 10 to 90 % edge (edge_ps), ps | ≤ 300 | 159 | 222 | 142 | 194 |
| power (power_uw), µW | ≤ 100 | 22.0 | 19.9 | 42.3 | 36.0 |

## Curves (tt, extracted pair, the same CI run)

![held-output spectrum](img/spectrum.png)
![settling after a full-scale step](img/settling.png)
![hold-state loop gain](img/loop.png)
![noise densities](img/noise.png)

`make plots` draws these four, the model's spectrum and the 12-bit settling curve at ss_hot above
with `doc/plots.py` from the run folders of that run (the noise bench's at tt and 85 °C, the model
bench's at tt, the step bench's at ss_hot). The settling
curve marks the 0.1 % band and the settling time of the hold that sets the row; the loop curves
mark each loop's phase margin, the first-stage common-mode loop and the p side's booster loop
included. The small step near
100 ns in the settling curve is the input flipping sign in the middle of the hold (step bench),
coupled through the off switches.

## What changed for this process, and why

- **Boost charge path.** The charging PMOS of Cb has its gate on the switch gate, so no node rises
  above Vin + VDD and no device sees 2·VDD, which the 1.37 V device limit of sg13_lv forbids. Both
  PMOS that touch Cb's top plate have their n-wells on that plate, the highest terminal of both in
  track and in hold; a well on the switch gate would forward-bias every hold phase. During power-up
  the plate lags the supply, and the charging PMOS's diffusion on vdd stands up to 0.66 V forward
  of that well for tens of nanoseconds (Power-up), passing far less than 1 µA.
- **End of track.** The series PMOS from Cb to the switch gate stays on, through a capacitor-timed
  release, until the clamp has grounded Cb's bottom plate and the switch gate has followed Cb's top
  plate down; only then does the discharge cascode pull the gate to ground. Released at once, the
  switch gate's p+ sat about 0.47 V above its well. The worst forward junction after start-up is
  now 0.190 V (ss_cold), at the series PMOS's drain on the switch gate (junction rows).
- **Series PMOS gate.** With the wire load on serp, the series PMOS's gate lagged Cb's bottom plate
  at the start of track, and its gate-source voltage reached 1.43 V at ff_hot. Its transmission
  gates are four times wider and 35 fF on trk slows the boost ramp, which brings the largest device
  voltage to about 1.355 V at ff, 5 mV over the plan's budget and within the locked 1.37 V. The
  track gate's delay stage is stronger, so that the boost still comes up within 6 ns of the start
  of track at the slow corners.
- **vcmi decoupling.** At the start of track the top plates return their charge to vcmi, and the
  part that is even in the input is still on vcmi at the sampling instant, where the top-plate
  switches turn it into third-order distortion. The slower boost ramp left more of it there, and
  the decoupling capacitor grew from 4 to 16 pF: SFDR at ss_hot went from 67.6 to 78.5 dB (sfdr
  bench, design notes).
- **Body effect of the sampling NMOS.** sg13_lv NMOS share the grounded p-substrate, so the sampling
  switch's threshold rises with the input and its on-resistance follows the signal. The plan took
  this for the main track-phase distortion. The switch is 16 µm at minimum length, sized for under
  150 Ω at ss_cold at the boost that Cb really gives (Cb = 6 × 250 fF, about 34 times the switch
  gate node, which the extracted pair turns into 0.96 VDD of boost). With that boost the switch's
  resistance curves by only a few Ω/V², and the model puts its third harmonic 15 to 19 dB below the
  top-plate switches' at tt and the slow corners and within 8 dB of it at ff, where every
  mechanism lies below −105 dBc (Behavioural model).
- **Amplifier gain and speed.** The NMOS intrinsic gain of sg13_lv is only 25 to 35 at these
  lengths, so a plain two-stage amplifier reached about 55 dB and the telescopic first stage 72.0 to
  77.5 dB at mid-scale. For 12-bit settling its NMOS cascodes are regulated by boosters, which takes
  the lowest gain over the swing to 82.0 to 89.6 dB. Only the NMOS side is boosted: a booster
  cannot drive a PMOS cascode gate near ground, and lifting it far costs the pair headroom it does
  not have at 1.08 V. A moderate-inversion pair's gm/Id falls as temperature rises, so at a flat
  tail current the loop is slowest at ss_hot; the tail runs at 450 µA at tt for that corner, and
  the zero resistor is rsil, whose rise with temperature moves the zero to where the loop is slow.
- **Common-mode loops.** A small PMOS differential pair holds the first-stage outputs at its
  reference gate by driving the first-stage NMOS loads, and the switched-capacitor CMFB drives
  that reference gate. On the first-stage loads or the tail directly the CMFB's sign would be
  wrong. Through the reference gate, the output common mode is held through the drivers, and the
  output loads sit on vbcm. The loop's branch runs at 120 µA so that its mirror master's pole
  stays above the crossover, and 1 pF on the control node sets the crossover for the first-stage
  loop's margin.
- **Bias.** The beta multiplier runs on rsil, chosen for its positive temperature coefficient
  (+3100 ppm/K) against the multiplier's current that rises with temperature, so the tail current
  stays nearly flat over temperature. A PTAT resistor would hold the pair's gm only by raising the
  hot current, which puts the pair into triode at ss_hot. Its NMOS run at l = 2 µm, where DIBL no
  longer moves the mirrors as it did at 1 µm.
- **Clock.** Non-overlap and the early phase phi1e come from NAND latches with rppd and cap_cmim
  RC delays, so the gaps hold at every corner and crossing (Crossings).
- **Drawn pair.** Cs and Cb share one common-centroid array, and six Cb units per side replace the
  first cut's five, because five cannot share the array's centre with p and n alternating. The two
  PMOS on Cb's top plate get an n-well of their own, tapped to that plate and kept apart from the
  wells on vdd, because a well on vdd would sit below their p+ while Cb's top plate is boosted.
- **Hold-phase noise.** Most of the first cut's hold-state noise lay beyond the loop's crossover,
  where the second stage, the zero resistors and the flip-around gates reach the output. The
  capacitance that lowers it is placed across the outputs, never to ground, where it would slow
  the CMFB loop. The first-stage loads could not move to strong inversion, because sg13_lv's
  thresholds leave only about 0.35 V under the first-stage outputs at ff_hot.
- **Common-mode replicas.** The vbcm and driver replicas and the first-stage mirror master are
  2 × 2 series-parallel stacks of one finger, so each copies its device's finger at four times the
  area without changing its current.
