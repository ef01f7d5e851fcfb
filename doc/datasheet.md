# Datasheet: gate-boosted track-and-hold, IHP SG13G2, 1.2 V

Fully differential track-and-hold for the column ADC of an image sensor. It samples a 1 Vpp
differential input at 10 MS/s on bottom-plate capacitors through gate-boosted NMOS switches and
holds it by flipping the capacitors around a two-stage Miller amplifier that drives 1 pF per side.

The core of the switch pair (swpair) is drawn, and every whole-circuit figure on this page is
simulated with its extracted netlist (capacitance only, from `signoff run`), while the other blocks
(swtiming, holdsw, ota, bias, clkgen) are schematics with estimated wire loads and junction areas.
Such a figure is marked **extracted pair**. Figures marked **model** come from the real-number
model, whose parameters the same run takes from block simulations. The figures come from one run of
`.ci/run` on a clean clone of commit 90cc485 with an empty HOME on 2026-12-25, which ran `signoff
run` on both configurations, unless a section names another run. signoff's own table labels these
rows "on the schematic", since not every cell is extracted; its logs name the extracted devices
(for example the two sampling switches as eight fingers each). Noise is an estimate from `.noise`,
as the specification defines it, because ngspice has no periodic noise analysis.

## Conditions

| item | value |
|---|---|
| devices | sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, rsil |
| supply | 1.2 V (1.08 to 1.32 V) |
| temperature | −20 to 85 °C |
| corners | tt (1.2 V, 27 °C); ss_cold (ss, 1.08 V, −20 °C, worst-case R and C); ff_hot (ff, 1.32 V, 85 °C, best-case R and C) |
| clock | 10 MHz, 50 % duty, from the bench through 50 Ω |
| input | 0.6 V common mode, 1 Vpp differential, through 50 Ω |
| common-mode reference vcm | 0.6 V from the bench through 100 Ω |
| load | 1 pF cap_cmim per side, plus 20 fF of wiring |
| sampling capacitor | 3 pF per side (12 × 250 fF) |
| boost capacitor | 1.5 pF per side (6 × 250 fF) |

## Pins (circuits/trackhold.sp)

| pin | direction | what it is |
|---|---|---|
| inp, inn | in | differential input |
| outp, outn | out | held differential output, valid at the end of phi2 |
| clk | in | bench clock; high is track |
| vcm | in | output common-mode reference, 0.6 V |
| vdd, vss | supply | 1.2 V and ground |

## Figures at every corner

Extracted pair, `.ci/run` of commit 90cc485, 2026-12-25.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| held output minus sampled input (function) | ≤ 10 mV | 1.14 | 1.61 | 1.01 |
| SFDR, fin = 31/64 · fs, 64 samples (sfdr) | ≥ 66 dB | 87.9 | 74.9 | 95.8 |
| SFDR, fixed-seed mismatch, 8 samples at tt (sfdr_mismatch) | ≥ 66 dB | 81.5 worst | | |
| settling to 0.1 % after a 1 V step (settle) | ≤ 40 ns | 19.8 | 30.5 | 19.7 |
| phase margin, differential loop (pm_dm) | ≥ 60° | 66.6 | 69.0 | 62.2 |
| phase margin, CMFB loop (pm_cm) | ≥ 60° | 99.4 | 96.1 | 98.2 |
| phase margin, first-stage CM loop (pm_cm1) | ≥ 60° | 70.6 | 70.2 | 66.6 |
| bias start-up, to 90 % (startup) | ≤ 10 µs | 0.036 | 0.050 | 0.048 |
| output noise at 85 °C, estimate (noise) | ≤ 150 µVrms | 127.7 | 120.4 | 139.0 |
| output common mode, distance from 0.6 V (vocm) | ≤ 20 mV | 11.4 | 10.0 | 8.8 |
| output common mode, mismatch, 8 samples at tt (vocm_mismatch) | ≤ 20 mV | 16.4 worst | | |
| output common mode, mismatch, 8 samples at ss_cold (vocm_mismatch_ss_cold) | ≤ 20 mV | | **22.1 worst** | |
| largest device voltage, function bench (stress) | ≤ 1.37 V | 1.246 | 1.171 | 1.362 |
| largest device voltage, steps (stress_step) | ≤ 1.37 V | 1.244 | 1.165 | 1.362 |
| largest forward junction bias (junction) | ≤ 0.3 V | 0.127 | 0.119 | 0.129 |
| the same under steps (junction_step) | ≤ 0.3 V | 0.127 | 0.117 | 0.128 |
| the switch pair alone under steps (swpair_junction) | ≤ 0.3 V | 0.128 | 0.118 | 0.130 |
| power at 10 MS/s (power) | ≤ 2.2 mW | 1.41 | 0.92 | 2.14 |
| SFDR of the model, 64 samples, no noise (model_sfdr), **model** | ≥ 66 dB | 85.7 | | |
| model minus transistors at tt (goal model_sfdr_gap_db), **model** | ≤ 3 dB | 2.2 | | |
| SNDR of the model, 4096 samples with noise (model_sndr, stretch), **model** | | 69.4 | | |
| amplifier DC gain, mid-scale / +0.5 V (loop bench) | | 75.3 / 72.4 dB | 76.5 / 72.3 dB | 72.6 / 69.7 dB |
| loop unity-gain frequency (loop bench) | | 48.0 MHz | 39.8 MHz | 56.5 MHz |
| CMFB loop, plateau gain and crossover (loop bench) | | 11.4 dB, 6.6 MHz | 11.1 dB, 5.6 MHz | 10.9 dB, 7.4 MHz |

Every row is met except vocm_mismatch_ss_cold (bold), where one of the eight seeds ends a hold
22.1 mV below 0.6 V. That row stands on the pending list (see Output common mode). The stretch row
(SFDR ≥ 72 dB at tt) reads 87.9 dB. Power at tt and ss_cold is the specification's condition only
at tt; the other two are given for reference. The largest device voltage at ff_hot is the
gate-drain voltage of an inverter of the sequencing chain (xc5n in swtiming), 1.362 V. On the
schematic of the split pair it was the series PMOS's gate-source voltage, 1.3688 V, and the
extracted wiring of the gate node and Cb's top plate lowers the boost ratio enough to move it below
the inverter.

## Hold-phase noise

The noise row is the root sum of the sampled noise of the track state and the amplifier noise of
the hold state, each integrated from `.noise` at 85 °C. The noise bench also splits the hold-state
term by source group, adding the output noise of every noise source of every device, and fails
unless the groups add up to the total within 10 %. Extracted pair, the same CI run, in µV rms.

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| sampled (track state, across Cs) | 57.2 | 54.7 | 60.0 |
| hold state, of which | 114.2 | 107.3 | 125.3 |
| input pair | 67.1 | 62.4 | 74.9 |
| first-stage loads | 52.9 | 49.3 | 58.1 |
| second stage | 55.5 | 52.6 | 60.1 |
| zero resistors | 44.1 | 41.1 | 47.9 |
| flip-around gates | 19.6 | 22.3 | 19.6 |
| the rest | 18.0 | 15.3 | 21.0 |
| total (noise row, limit 150) | 127.7 | 120.4 | 139.0 |

The first cut read 198.6, 188.2 and 215.5 µV (hold state 190.2 µV at tt). The redesign halved the
flip-around gates' resistance (173 Ω worst at ss_cold), put 2 × 1.25 pF across the outputs, doubled
the second stage to 44 fingers for its phase margin, and raised Cc to 4.25 pF with Rz at 610 Ω. The
first-stage loads still run near n_f = 2.3, because a load at n_f = 1.5 needs about 0.46 V of stack
under the first-stage outputs, which sit at 0.35 V at ff_hot. The first stage is now the largest
share. The design notes give each step with its figures.

## Output common mode

The SC-CMFB sets the output common mode at the end of hold, where the ADC takes it. The plan's
budget is 10 mV at every corner and in the mismatch run, and the row's limit is 20 mV. The figure
reached is 11.4 mV at tt, 10.0 mV at ss_cold and 8.8 mV at ff_hot (function bench), 16.4 mV in the
worst of 8 seeds at tt and 22.1 mV in the worst of 8 seeds at ss_cold (sfdr bench), all from the
same CI run. The budget is missed everywhere except at ff_hot, and the row at ss_cold in mismatch.

Two parts make the error. While the outputs slew apart after the flip, the class-A second stage
sinks current faster than its PMOS loads source it, so the common mode dips by 30 to 44 mV at
ss_cold about 20 ns into a full-scale hold. The CMFB loop, with about 11 dB of plateau gain and a
crossover of 5.6 to 7.4 MHz, leaves a residue that depends on the held value and spans about 20 mV
at ss_cold over the 64 holds of the sfdr bench. The driver replica is 6 % wider than the driver
finger's clm correction asks, which centres that residue at ss_cold and moves the tt figure up. The
second part is static: the refresh capacitors hold the sense capacitors at vcm − vbcm, so offsets
between the replicas and the devices they copy reach the output one to one. The replicas and the
first-stage mirror master are 2 × 2 stacks of one finger, four times the area, which brings the
estimate of that offset from 4.9 to 3.0 mV rms at ss_cold. The loop cannot be made much faster
with this output stage, because the loads' gate capacitance, Miller part included, keeps the share
of the output common mode that reaches them near 0.26, and the stage's own common-mode
gain-bandwidth from the load gates is about 16 MHz at ss_cold. A class-AB second stage, which
sources as much as it sinks, would remove most of the dip.

## Behavioural model

The model (model/trackhold.sv, real-number SystemVerilog run in Icarus) is the command bench
`model`. At the corner it runs, it first simulates the blocks with the extracted pair: the sampling
network in track under the sfdr bench's input, a DC sweep of the top-plate switch against vcmi, the
amplifier's gain against output, full-scale steps for the unity-gain frequency and the slew rate,
and the noise bench's two states. It writes the parameters, runs the model, and prints the
figures. No parameter is typed in, except the 50 Ω source of the bench's conditions.

In track, each bottom plate charges from its source through the sampling switch, whose resistance
is a quadratic in the plate voltage, into the capacitance behind the switch. At the fall of phi1e,
each top-plate switch carries Cs·dv/dt, and its resistance follows vcmi, which at that instant
depends on the input's level and slope. In hold, the held value v solves v + v/(βA(v)) = held, with
A(v) the static gain, and the output slews from zero at the measured rate and then settles with the
loop's unity-gain frequency. With noise, Gaussian samples of the sampled and hold-state sizes are
added with a fixed seed.

The third harmonic at tt comes from vcmi, not from the sampling switch's body effect. vcmi moves by
about 1 mV at twice the input frequency at the sampling instants, and the top-plate switches, with
little overdrive at vcmi = 0.466 V, read 1.12 Ω more for each mV. The switch's own curvature, 3.0
Ω/V², and the gain's fall of about 3 dB at full swing give harmonics some 20 dB lower.

| parameter (tt, the same CI run) | value |
|---|---|
| sampling switch Ron at 0.6 V, slope, curvature | 49.7 Ω, 15.8 Ω/V, 3.0 Ω/V² |
| capacitance behind the switch, Cs | 3.13 pF, 3.03 pF |
| top-plate switch, against vcmi | 174.4 Ω, 1.12 Ω/mV |
| vcmi, ripple at full scale | 0.466 V, 1.01 mV |
| amplifier gain at mid-scale, β | 75.3 dB, 0.867 |
| loop unity-gain frequency, slew per side | 49.8 MHz, 28.8 V/µs |
| sampled and hold-state noise (at 27 °C) | 52.3 µV, 107.0 µV |

| figure (model, tt) | value |
|---|---|
| sfdr_db, 64 samples at fin = 31/64 · fs, no noise (agreement figure) | 85.7 dB |
| long_sfdr_db, 4096 samples at fin = 1983/4096 · fs, with noise | 85.8 dB |
| sndr_db, the same record | 69.4 dB |
| transistors at tt (sfdr_typ, extracted pair) | 87.9 dB |

The model's noise is at the corner's temperature, 27 °C at tt, so its SNDR is not the noise row's
85 °C figure. Under the planted swtiming fault, which gates the Cb bottom-plate clamp on the wrong
phase and removes most of the boost, the switch reads about 950 Ω and the model 37.7 dB (model bench
at tt on a patched copy, 2026-12-25), and CI's fault run of that entry fails model_sfdr as it must.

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
| extracted wiring capacitance | 607.6 fF |
| boost row: lowest boosted Vgs in track over 0.35 to 0.85 V, share of VDD (limit 0.85) | 0.962 (tt), 0.963 (ss_cold), 0.961 (ff_hot) |
| planted fault nwell_on_vdd (layout script ties both wells to vdd) | caught by LVS |
| planted fault clamp_phase (swtiming's Cb clamp gated by trk) | caught by the boost row, 0.21 VDD at ss_cold |

The largest couplings that the extraction gives lie between the two sides: 83 fF between botp and
botn, 58 fF between topp and topn, 41.5 fF between the Cb bottom plates and 29 fF between the Cb top
plates, mostly from neighbouring units of opposite sides. The two sides agree within 0.6 fF. Each
sampling switch's input and bottom plate couple by 1.9 fF of wiring, which the step bench's input
edge is sized for (design notes).

## Crossings

The specification's ranges also allow corners that cross the locked ones, so each block's
shortest bench, the whole-circuit function and step benches and the bias start-up were run once at
the four corners below, outside CI. They are set in `crossings/trackhold.toml`, which CI does not
read, and `make -k -j4 crossings` runs the set. No HBT is used, so the HBT
models stay at typical. ss_cold is the locked corner, repeated for comparison.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | −20 °C | wcs |
| ff_low_hot | ff | 1.08 V | 85 °C | bcs |
| ss_bcs | ss | 1.08 V | −20 °C | bcs |
| ff_wcs | ff | 1.32 V | 85 °C | wcs |

Every figure in the tables below comes from `make -k -j4 crossings` on commit 6eee363 on
2026-12-25, whose circuits are those of the CI run (10 minutes on 8 cores). The switch pair is the extracted pair there; the tables of the other blocks are
schematic. A limit is a row of the locked limits or of the crossings configuration, and a budget
is from the architecture (Track-and-hold architecture, Blocks and Budgets). Figures outside a
limit or budget are in bold and described after their table.

Two rows were missed at a crossing and are mended. At ss_bcs the output common mode was 37.9 mV
off on the function bench (schematic, before the mend), because the tail of the first-stage
common-mode loop had dropped into triode. The sense pair of that loop is now wider and shorter at
the same area (design notes), and the case is kept as the row vocm_ss_bcs of the crossings
configuration (6.6 mV now). At ff_wcs the largest device voltage on the function bench was
1.3724 V with the split pair as a schematic, on the series PMOS's gate-source; with the extracted
pair it is 1.357 V.

### Whole circuit

Extracted pair, `signoff sim crossings/trackhold.toml function` and `step`.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| held output minus sampled input (function, held_err_mv) | ≤ 10 mV | 1.61 mV | 1.28 mV | 1.32 mV | 1.10 mV |
| output common mode (function, vocm_err_mv) | ≤ 20 mV, budget 10 mV | 10.0 mV | 7.0 mV | 6.6 mV | 8.6 mV |
| power (function, power_mw) | | 0.92 mW | 1.56 mW | 1.27 mW | 1.61 mW |
| largest device voltage (function, vmax_v) | ≤ 1.37 V | 1.171 V | 1.124 V | 1.168 V | 1.357 V |
| largest forward junction bias (function, vfwd_v) | ≤ 0.3 V | 0.119 V | 0.116 V | 0.121 V | 0.127 V |
| settling to 0.1 % (step, settle_ns) | ≤ 40 ns, budget about 27 ns | **30.5 ns** | 23.0 ns | **31.1 ns** | 23.3 ns |
| largest device voltage (step, vmax_v) | ≤ 1.37 V | 1.165 V | 1.128 V | 1.165 V | 1.357 V |

At ss_cold and ss_bcs settling takes 30.5 and 31.1 ns against the plan's 27 ns budget, within the
row's 40 ns. The first long hold of the step bench runs while the output common mode is still
rising from start-up, and the larger Miller capacitors of the noise redesign slow the first stage.

### Bias start-up

Schematic, `signoff sim crossings/trackhold.toml startup`.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| start-up, slowest of three cases (time_us) | ≤ 10 µs, budget 1 µs | 0.050 µs | 0.088 µs | 0.049 µs | 0.033 µs |

### Switch pair

Extracted pair with the schematic swtiming, `signoff sim crossings/trackhold.toml swpair_track`
and `swpair_step`.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| lowest boosted Vgs as a share of VDD (vgs_min_vdd) | ≥ 0.85 | 0.963 | 0.955 | 0.955 | 0.968 |
| on-resistance at mid-rail (ron_mid_ohm) | ≤ 150 Ω | 67.3 Ω | 60.5 Ω | 67.8 Ω | 44.6 Ω |
| Cb bottom plate behind the input (gate_lag_mv) | budget ≤ 5 mV | **13.9 mV** | 0.83 mV | **13.8 mV** | 0.35 mV |
| spread of gate minus input (gate_in_spread_mv) | | 26.0 mV | 28.3 mV | 28.4 mV | 23.6 mV |
| gate-drain at the start of track (vgd_max_v) | budget ≤ 1.3 V | 1.093 V | 1.077 V | 1.089 V | **1.314 V** |
| series PMOS open before the pull-down (pd_gap_ps) | ≥ 200 ps | 711 ps | 384 ps | 629 ps | 308 ps |
| largest device voltage (swpair_step, vmax_v) | ≤ 1.37 V | 1.132 V | 1.127 V | 1.131 V | 1.346 V |
| largest forward junction bias (swpair_step, vfwd_v) | ≤ 0.3 V | 0.118 V | 0.118 V | 0.121 V | 0.128 V |

At the slow corners the Cb bottom plate lags the input by 14 mV, against a budget of 5 mV (2.2 mV
with the schematic). The extraction puts 25 fF from each Cb bottom plate to vss and 41.5 fF between
the two, which the differential input charges twice, so the transmission gates drive about five
times the estimated load. The gate then follows the input with a small phase lag, and the SFDR row
still holds (74.4 dB at ss_cold). At ff_wcs the gate-drain voltage at the start of track is 14 mV
over its budget (1.326 V with the schematic), because the six-unit Cb boosts the gate to about
0.97 VDD and at ff most of the boost arrives within about 0.2 ns while the plate is still behind the
input. The device-voltage row holds there with 15 mV to spare.

### Flip-around and top-plate switches

Schematic, `signoff sim crossings/trackhold.toml holdsw_ron`.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| flip switch, worst over 0.35 to 0.85 V (ron_max_ohm) | ≤ 400 Ω, budget 200 Ω | 173 Ω | 35.5 Ω | 173 Ω | 22.6 Ω |
| flip switch at 0.6 V (ron_mid_ohm) | | 155 Ω | 33.9 Ω | 155 Ω | 22.0 Ω |
| top-plate switch (ron_top_ohm) | | 170 Ω | 103 Ω | 170 Ω | 60.3 Ω |

### Amplifier

Schematic, `signoff sim crossings/trackhold.toml ota_ac` and `ota_tran`.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| DC gain at mid-swing (gain_db) | budget ≥ 72 dB | 76.5 dB | **67.8 dB** | 73.8 dB | 73.1 dB |
| DC gain at ±0.25 V per side (gain_end_db) | budget ≥ 66 dB | 74.6 dB | **60.8 dB** | 70.6 dB | 72.4 dB |
| loop unity-gain frequency (ugf_mhz) | budget ≥ 55 MHz | **41.4 MHz** | **48.7 MHz** | 57.2 MHz | **41.6 MHz** |
| phase margin (pm_deg) | target 65° | 69.9° | 63.0° | 67.3° | 66.5° |
| slew rate per side, 20 to 80 % (slew_vus) | budget ≥ 50 V/µs | **19.4 V/µs** | **30.4 V/µs** | **28.5 V/µs** | **24.6 V/µs** |
| settling to 0.1 % (ota_tran, settle_ns) | | 21.8 ns | 19.0 ns | 11.0 ns | 19.0 ns |
| output common mode (ota_tran, vocm_err_mv) | budget ±10 mV | −4.5 mV | −1.8 mV | 0.8 mV | −1.1 mV |
| amplifier current (iota_ua) | budget ≤ 1.5 mA | 833 µA | 1377 µA | 1144 µA | 1149 µA |

The loop's unity-gain frequency falls below the plan's 55 MHz at three crossings, because the
noise redesign raised Cc to 4.25 pF and put 2.5 pF across the outputs. The plan's figure served
the settling budget, and the settling row holds at every corner and crossing.

At ff_low_hot the first stage has no headroom left. The input pair sits at the edge of saturation
(Vds 0.193 V against a Vdsat of 0.194 V), because its drain is held at the Vsg of the PMOS cascode
(gate on vss) while its source follows vcmi, which falls with the supply. At 0.85 V out the output
PMOS load has 0.23 V against a Vdsat of 0.25 V. The bcs rsil raises the reference current to
12.9 µA, which raises every Vdsat. ff_hot reads 72.6 and 69.7 dB on the loop bench (CI run), and
the sfdr bench reads the figure below at these conditions. The slew figure is under its budget at
every crossing, because it is taken over 20 to 80 % of a 0.24 V step per side and so includes
linear settling, and the settling row holds at every corner.

### Bias

Schematic, `signoff sim crossings/trackhold.toml bias_op`.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| reference current (iref_ua) | | 8.36 µA | 12.90 µA | 11.78 µA | 9.99 µA |
| block current (ibias_ua) | budget ≤ 60 µA | 40.7 µA | **66.4 µA** | 56.2 µA | 55.4 µA |
| start-up path once started (istart_ua) | budget ≤ 1 µA | 0.21 µA | 0.23 µA | 0.21 µA | 0.36 µA |
| input common-mode replica (vcmi_v) | about 0.3 V at 1.08 V | 0.360 V | 0.390 V | 0.319 V | 0.624 V |

At ff_low_hot the block draws 66.4 µA against its budget of 60 µA, because the bcs rsil and 85 °C
raise the reference to 12.9 µA and every branch follows it. ff_hot draws 75.3 µA on the same bench
(schematic), so the budget is missed at the locked fast corner as well.

### Clock generator

Schematic, `signoff sim crossings/trackhold.toml clkgen_tran`.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| non-overlap, phi1 fall to phi2 rise (gap_12_ns) | 1 to 3 ns | 2.55 ns | 1.52 ns | 2.01 ns | 1.77 ns |
| non-overlap, phi2 fall to phi1 rise (gap_21_ns) | 1 to 3 ns | 2.52 ns | 1.55 ns | 1.99 ns | 1.81 ns |
| phi1e fall ahead of phi1 (lead_1e_ns) | 0.5 to 1.5 ns | 1.24 ns | 0.77 ns | 0.92 ns | 1.00 ns |
| slowest 10 to 90 % edge (edge_ps) | ≤ 300 ps | 247 ps | 147 ps | 208 ps | 130 ps |
| power (power_uw) | ≤ 100 µW | 21.9 µW | 21.0 µW | 19.0 µW | 40.6 µW |

### Linearity

Extracted pair, `signoff sim crossings/trackhold.toml sfdr --corner CORNER --samples 0` on commit
6eee363, 2026-12-25. The sfdr bench is not part of `make crossings`, since it is the longest run.

| figure | limit or budget | ff_low_hot | ss_bcs |
|---|---|---|---|
| SFDR, fin = 31/64 · fs, 64 samples (sfdr_db) | ≥ 66 dB | 77.7 dB | 82.2 dB |
| output common mode (vocm_err_mv) | ≤ 20 mV, budget 10 mV | 4.8 mV | 7.0 mV |

Before the noise redesign (commit b0def67) the same runs read 81.8 and 82.6 dB. ff_low_hot is
also where the amplifier's gain at full swing is lowest (60.8 dB, ota_ac above); which mechanism
sets the lower figure there was not measured.

## Curves (tt, extracted pair, the same CI run)

![held-output spectrum](img/spectrum.png)
![settling after a full-scale step](img/settling.png)
![hold-state loop gain](img/loop.png)
![noise densities](img/noise.png)

`make plots RUNS=build/signoff/trackhold/spec` draws these four and the model's spectrum above with
`doc/plots.py` from the run folders of that run (the noise bench's at tt and 85 °C, the model
bench's at tt). The small step near 100 ns in the settling curve is the input flipping
sign in the middle of the hold (step bench), coupled through the off switches.

## What changed for this process, and why

- **Boost charge path.** The charging PMOS of Cb has its gate on the switch gate, so no node rises
  above Vin + VDD and no device sees 2·VDD, which the 1.37 V device limit of sg13_lv forbids. Both
  PMOS that touch Cb's top plate have their n-wells on that plate, the highest terminal of both in
  track and in hold; a well on the switch gate would forward-bias every hold phase.
- **End of track.** The series PMOS from Cb to the switch gate stays on, through a capacitor-timed
  release, until the clamp has grounded Cb's bottom plate and the switch gate has followed Cb's top
  plate down; only then does the discharge cascode pull the gate to ground. Released at once, the
  switch gate's p+ sat about 0.47 V above its well. The worst forward junction after start-up is now
  0.24 V, at the series PMOS drain.
- **Body effect of the sampling NMOS.** sg13_lv NMOS share the grounded p-substrate, so the sampling
  switch's threshold rises with the input and its on-resistance follows the signal. The plan took
  this for the main track-phase distortion. The switch is 16 µm at minimum length, sized for under 150 Ω at ss_cold at
  the boost that Cb really gives (Cb = 6 × 250 fF, about 34 times the switch gate node, which the
  extracted pair turns into 0.96 VDD of boost), and the top-plate switches were widened to 16 µm so
  that their own nonlinear resistance does not add third-order distortion. With the boost that
  Cb gives, the switch's resistance curves by only 3.0 Ω/V² at tt (model bench), and the third
  harmonic at tt comes instead from the top-plate switches, whose resistance follows the 1 mV
  ripple of vcmi (see Behavioural model).
- **Amplifier gain.** The NMOS intrinsic gain of sg13_lv is only 25 to 35 at these lengths, so a
  plain two-stage amplifier reached about 55 dB. The first stage is telescopic (PMOS input, PMOS
  cascode with its gate on vss, NMOS cascode) and reaches 72 to 76 dB.
- **Common-mode loops.** The switched-capacitor CMFB drives only the second-stage PMOS loads, the
  one place where its sign is right. A small PMOS differential pair holds the first-stage outputs at
  the gate voltage of a driver replica, so the second-stage current does not follow first-stage
  mismatch. That pair is wide and short (16u/0.5u each half) for a low Vsg, so its tail
  keeps its Vdsat at 1.08 V with ss devices and bcs passives, where the first cut's 8u/1u pair left
  the output common mode 37.9 mV off.
- **Bias.** The beta multiplier runs on rsil, chosen for its positive temperature coefficient
  (+3100 ppm/K) against the multiplier's current that rises with temperature; the temperature effect
  alone was not measured, only the corners (8.4, 10.8 and 14.0 µA, bias_op block bench). Its NMOS
  run at l = 2 µm, where DIBL no longer moves the mirrors as it did at 1 µm.
- **Clock.** Non-overlap and the early phase phi1e come from NAND latches with rppd and cap_cmim RC
  delays, so the gaps hold at ss_cold (1.70 and 1.75 ns at tt, clkgen_tran block bench,
  2026-12-25, schematic).
- **Drawn pair.** Cs and Cb share one common-centroid array, and six Cb units per side replace the
  first cut's five, because five cannot share the array's centre with p and n alternating. The two
  PMOS on Cb's top plate get an n-well of their own, tapped to that plate and kept apart from the
  wells on vdd, because a well on vdd would sit below their p+ while Cb's top plate is boosted.
- **Hold-phase noise.** Most of the first cut's hold-state noise lay beyond the loop's crossover,
  where the second stage, the zero resistors and the flip-around gates reach the output. The
  capacitance that lowers it is placed across the outputs, never to ground, where it would slow
  the CMFB loop, and the second stage doubles so that pm_dm holds at ff_hot (62.2°). The
  first-stage loads could not move to strong inversion, because sg13_lv's thresholds leave only
  0.35 V under the first-stage outputs at ff_hot.
- **Common-mode replicas.** The vbcm and driver replicas and the first-stage mirror master are
  2 × 2 series-parallel stacks of one finger, so each copies its device's finger at four times the
  area without changing its current.
