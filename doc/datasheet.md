# Datasheet: gate-boosted track-and-hold, IHP SG13G2, 1.2 V

Fully differential track-and-hold for the column ADC of an image sensor. It samples a 1 Vpp
differential input at 10 MS/s on bottom-plate capacitors through gate-boosted NMOS switches and
holds it by flipping the capacitors around a two-stage Miller amplifier that drives 1 pF per side.

The core of the switch pair (swpair) is drawn, and every whole-circuit figure on this page is
simulated with its extracted netlist (capacitance only, from `signoff run`), while the other blocks
(swtiming, holdsw, ota, bias, clkgen) are schematics with estimated wire loads and junction areas.
Such a figure is marked **extracted pair**. Figures marked **model** come from the real-number
model, whose parameters the same run takes from block simulations. The figures come from one run of
`.ci/run` on a clean clone of commit 9dc0334 with an empty HOME on 2026-12-25, which ran `signoff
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

Extracted pair, `.ci/run` of commit 9dc0334, 2026-12-25.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| held output minus sampled input (function) | ≤ 10 mV | 1.16 | 1.61 | 1.03 |
| SFDR, fin = 31/64 · fs, 64 samples (sfdr) | ≥ 66 dB | 84.1 | 73.6 | 98.5 |
| SFDR, fixed-seed mismatch, 8 samples at tt (sfdr_mismatch) | ≥ 66 dB | 82.0 worst | | |
| settling to 0.1 % after a 1 V step (settle) | ≤ 40 ns | 20.9 | 29.0 | 21.6 |
| phase margin, differential loop (pm_dm) | ≥ 60° | 67.0 | 69.5 | 62.2 |
| phase margin, CMFB loop (pm_cm) | ≥ 60° | 78.3 | 77.3 | 74.0 |
| phase margin, first-stage CM loop (pm_cm1) | ≥ 60° | 70.5 | 71.5 | 64.5 |
| bias start-up, to 90 % (startup) | ≤ 10 µs | 0.036 | 0.050 | 0.048 |
| output noise at 85 °C, estimate (noise) | ≤ 150 µVrms | 128.4 | 121.0 | 139.8 |
| output common mode, distance from 0.6 V (vocm) | ≤ 20 mV | 2.0 | 1.3 | 0.4 |
| output common mode, mismatch, 8 samples at tt (vocm_mismatch) | ≤ 20 mV | 5.2 worst | | |
| output common mode, mismatch, 8 samples at ss_cold (vocm_mismatch_ss_cold) | ≤ 20 mV | | 7.4 worst | |
| largest device voltage, function bench (stress) | ≤ 1.37 V | 1.299 | 1.233 | 1.361 |
| largest device voltage, steps (stress_step) | ≤ 1.37 V | 1.299 | 1.233 | 1.360 |
| largest forward junction bias (junction) | ≤ 0.3 V | 0.127 | 0.118 | 0.129 |
| the same under steps (junction_step) | ≤ 0.3 V | 0.127 | 0.118 | 0.128 |
| the switch pair alone under steps (swpair_junction) | ≤ 0.3 V | 0.128 | 0.118 | 0.130 |
| power at 10 MS/s (power) | ≤ 2.2 mW | 1.49 | 0.95 | 2.27 |
| SFDR of the model, 64 samples, no noise (model_sfdr), **model** | ≥ 66 dB | 85.7 | | |
| model minus transistors at tt (goal model_sfdr_gap_db), **model** | ≤ 3 dB | 1.6 | | |
| SNDR of the model, 4096 samples with noise (model_sndr, stretch), **model** | | 69.3 | | |
| amplifier DC gain, mid-scale / +0.5 V (loop bench) | | 75.3 / 72.0 dB | 76.6 / 71.9 dB | 72.6 / 69.4 dB |
| loop unity-gain frequency (loop bench) | | 48.7 MHz | 40.2 MHz | 56.9 MHz |
| CMFB loop, plateau gain and crossover (loop bench) | | 23.4 dB, 19.2 MHz | 22.9 dB, 16.1 MHz | 23.2 dB, 21.9 MHz |

Every row is met. The stretch row (SFDR ≥ 72 dB at tt) reads 84.1 dB. Power is the
specification's condition only at tt; ss_cold and ff_hot are given for reference. The largest
device voltage at ff_hot is the gate-drain voltage of an inverter of the sequencing chain (xc5n in
swtiming), 1.361 V. On the schematic of the split pair it was the series PMOS's gate-source
voltage, 1.3688 V, and the extracted wiring of the gate node and Cb's top plate lowers the boost
ratio enough to move it below the inverter. At tt and ss_cold the largest is the gate-drain
voltage of a hold-phase refresh switch of the CMFB (xs3nn) at the end of the supply ramp, 1.299 V
at tt.

## Hold-phase noise

The noise row is the root sum of the sampled noise of the track state and the amplifier noise of
the hold state, each integrated from `.noise` at 85 °C. The noise bench also splits the hold-state
term by source group, adding the output noise of every noise source of every device, and fails
unless the groups add up to the total within 10 %. Extracted pair, the same CI run, in µV rms.

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| sampled (track state, across Cs) | 57.2 | 54.7 | 60.0 |
| hold state, of which | 115.0 | 107.9 | 126.3 |
| input pair | 67.5 | 62.6 | 75.3 |
| first-stage loads | 53.3 | 49.6 | 58.4 |
| second stage | 56.3 | 53.0 | 61.2 |
| zero resistors | 44.3 | 41.2 | 48.1 |
| flip-around gates | 19.6 | 22.3 | 19.5 |
| the rest | 17.8 | 16.0 | 20.5 |
| total (noise row, limit 150) | 128.4 | 121.0 | 139.8 |

The first cut read 198.6, 188.2 and 215.5 µV (hold state 190.2 µV at tt). The redesign halved the
flip-around gates' resistance (173 Ω worst at ss_cold), put 2 × 1.25 pF across the outputs, doubled
the second stage to 44 fingers for its phase margin, and raised Cc to 4.25 pF with Rz at 610 Ω. The
first-stage loads still run near n_f = 2.3, because a load at n_f = 1.5 needs about 0.46 V of stack
under the first-stage outputs, which sit at 0.35 V at ff_hot. The first stage is now the largest
share. The design notes give each step with its figures.

## Output common mode

The SC-CMFB sets the output common mode at the end of hold, where the ADC takes it. The plan's
budget is 10 mV at every corner and in the mismatch run, and the row's limit is 20 mV. The figure
reached is 2.0 mV at tt, 1.3 mV at ss_cold and 0.4 mV at ff_hot (function bench), 5.2 mV in the
worst of 8 seeds at tt and 7.4 mV in the worst of 8 seeds at ss_cold (sfdr bench), all from the
same CI run. The budget is met everywhere.

The CMFB's control node is the reference gate of the first-stage common-mode loop, and the output
loads sit on vbcm like their replica. A higher output common mode raises the control, the
first-stage loop raises the drivers' gates, and the drivers pull the outputs back down, so the
output common mode is held through the drivers' gm and the Miller capacitors as the differential
mode is. The loop bench reads 22.9 to 23.4 dB of plateau gain and a crossover of 16.1 MHz at
ss_cold, 19.2 MHz at tt and 21.9 MHz at ff_hot, with pm_cm at 74.0° or more and the first-stage
loop's pm_cm1 at 64.5° or more. The plan's crossover above 20 MHz is reached only at ff_hot; a
higher crossover (31 MHz at ff_hot without the 1 pF on the control node) left pm_cm1 at 56°.
Over the 64 holds of the sfdr bench the common mode now moves by under 3 mV at each corner (sfdr
bench at each corner and with the 8 seeds at ss_cold, 2026-12-25, on the circuit of the CI run).
The earlier arrangement, with the control on the output loads, reached about 11 dB and 6 MHz,
and its end-of-hold error followed the held amplitude over a span of about 20 mV at ss_cold.

What is left is mostly static. The refresh capacitors hold the sense capacitors at vcm − vref, so
offsets between the driver replica and the drivers, between the vbcm replica and the loads, and in
the first-stage loop reach the output about one to one. The replicas and the first-stage mirror
master are 2 × 2 stacks, four times the area. In the mismatch run at ss_cold the seeds' means lie
2.8 mV rms about the nominal (sfdr bench at ss_cold with 8 seeds, 2026-12-25, before the CI run,
same circuit). The driver replica is 13 % wider than one driver finger: 10 % for the drivers'
channel-length modulation and 3 % that centres the nominal over the three corners. The design
notes give the attempts and their figures.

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
| amplifier gain at mid-scale, β | 75.4 dB, 0.867 |
| loop unity-gain frequency, slew per side | 50.5 MHz, 28.9 V/µs |
| sampled and hold-state noise (at 27 °C) | 52.3 µV, 108.0 µV |

| figure (model, tt) | value |
|---|---|
| sfdr_db, 64 samples at fin = 31/64 · fs, no noise (agreement figure) | 85.7 dB |
| long_sfdr_db, 4096 samples at fin = 1983/4096 · fs, with noise | 85.8 dB |
| sndr_db, the same record | 69.3 dB |
| transistors at tt (sfdr_typ, extracted pair) | 84.1 dB |

The model's noise is at the corner's temperature, 27 °C at tt, so its SNDR is not the noise row's
85 °C figure. Under the planted swtiming fault, which gates the Cb bottom-plate clamp on the wrong
phase and removes most of the boost, the switch reads about 950 Ω and the model 38.9 dB (CI's fault
run of that entry, which fails model_sfdr as it must).

Since the CMFB moved to the first-stage loop, the transistors read 84.1 dB at tt where they read
87.9 dB before (CI run of commit 90cc485), while the vcmi ripple stayed near 1 mV and the model's
parameters did not move. What moved the transistors' HD3 was not isolated (design notes, Output
common mode through the first-stage loop), so the model does not carry it; it reads 1.6 dB above
the transistors, where it read 2.2 dB below.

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

Every figure in the tables below comes from `make -k -j6 crossings` on commit 9dc0334 on
2026-12-25, the commit of the CI run (5 min 2 s on 8 cores). The switch pair is the extracted pair there; the tables of the other blocks are
schematic. A limit is a row of the locked limits or of the crossings configuration, and a budget
is from the architecture (Track-and-hold architecture, Blocks and Budgets). Figures outside a
limit or budget are in bold and described after their table.

Two rows were missed at a crossing and are mended. At ss_bcs the output common mode was 37.9 mV
off on the function bench (schematic, before the mend), because the tail of the first-stage
common-mode loop had dropped into triode. The sense pair of that loop is now wider and shorter at
the same area (design notes), and the case is kept as the row vocm_ss_bcs of the crossings
configuration (1.9 mV now). At ff_wcs the largest device voltage on the function bench was
1.3724 V with the split pair as a schematic, on the series PMOS's gate-source; with the extracted
pair it is 1.357 V.

### Whole circuit

Extracted pair, `signoff sim crossings/trackhold.toml function` and `step`.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| held output minus sampled input (function, held_err_mv) | ≤ 10 mV | 1.61 mV | 1.27 mV | 1.33 mV | 1.12 mV |
| output common mode (function, vocm_err_mv) | ≤ 20 mV, budget 10 mV | 1.3 mV | 5.5 mV | 1.9 mV | 2.0 mV |
| power (function, power_mw) | | 0.95 mW | 1.62 mW | 1.31 mW | 1.67 mW |
| largest device voltage (function, vmax_v) | ≤ 1.37 V | 1.233 V | 1.123 V | 1.258 V | 1.356 V |
| largest forward junction bias (function, vfwd_v) | ≤ 0.3 V | 0.118 V | 0.117 V | 0.121 V | 0.126 V |
| settling to 0.1 % (step, settle_ns) | ≤ 40 ns, budget about 27 ns | **29.0 ns** | **27.5 ns** | 21.1 ns | 24.6 ns |
| largest device voltage (step, vmax_v) | ≤ 1.37 V | 1.233 V | 1.126 V | 1.258 V | 1.356 V |

At ss_cold and ff_low_hot settling takes 29.0 and 27.5 ns against the plan's 27 ns budget, within
the row's 40 ns. Before the common-mode change the step bench read 30.5, 23.0, 31.1 and 23.3 ns at
these four corners (commit 6eee363); which part of the loop moved ff_low_hot and ss_bcs was not
measured.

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
still holds (73.6 dB at ss_cold, CI run). At ff_wcs the gate-drain voltage at the start of track is 14 mV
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
| DC gain at mid-swing (gain_db) | budget ≥ 72 dB | 76.6 dB | **67.7 dB** | 73.7 dB | 73.3 dB |
| DC gain at ±0.25 V per side (gain_end_db) | budget ≥ 66 dB | 74.7 dB | **62.1 dB** | 71.2 dB | 72.5 dB |
| loop unity-gain frequency (ugf_mhz) | budget ≥ 55 MHz | **41.7 MHz** | **48.8 MHz** | 57.5 MHz | **41.8 MHz** |
| phase margin (pm_deg) | target 65° | 70.4° | 62.5° | 67.2° | 66.4° |
| slew rate per side, 20 to 80 % (slew_vus) | budget ≥ 50 V/µs | **16.0 V/µs** | **23.5 V/µs** | **22.1 V/µs** | **21.5 V/µs** |
| settling to 0.1 % (ota_tran, settle_ns) | | 26.2 ns | 24.0 ns | 17.6 ns | 22.2 ns |
| output common mode (ota_tran, vocm_err_mv) | budget ±10 mV | −0.1 mV | −4.0 mV | −1.0 mV | 0.1 mV |
| amplifier current (iota_ua) | budget ≤ 1.5 mA | 817 µA | 1404 µA | 1139 µA | 1173 µA |

The loop's unity-gain frequency falls below the plan's 55 MHz at three crossings, because the
noise redesign raised Cc to 4.25 pF and put 2.5 pF across the outputs. The plan's figure served
the settling budget, and the settling row holds at every corner and crossing.

This block bench's slew and settling figures fell with the common-mode change (19.4 V/µs and
21.8 ns at ss_cold on commit 6eee363, 16.0 V/µs and 26.2 ns now), while the whole circuit's
settling row at ss_cold went from 30.5 to 29.0 ns. The cause of the block bench's change was not
measured.

At ff_low_hot the first stage has no headroom left. The input pair sits at the edge of saturation
(Vds 0.193 V against a Vdsat of 0.194 V), because its drain is held at the Vsg of the PMOS cascode
(gate on vss) while its source follows vcmi, which falls with the supply. At 0.85 V out the output
PMOS load has 0.23 V against a Vdsat of 0.25 V. The bcs rsil raises the reference current to
12.9 µA, which raises every Vdsat. ff_hot reads 72.6 and 69.4 dB on the loop bench (CI run), and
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
9dc0334, 2026-12-25. The sfdr bench is not part of `make crossings`, since it is the longest run.

| figure | limit or budget | ff_low_hot | ss_bcs |
|---|---|---|---|
| SFDR, fin = 31/64 · fs, 64 samples (sfdr_db) | ≥ 66 dB | 82.7 dB | 80.9 dB |
| output common mode (vocm_err_mv) | ≤ 20 mV, budget 10 mV | 5.3 mV | 1.9 mV |

Before the noise redesign (commit b0def67) the same runs read 81.8 and 82.6 dB, and before the
common-mode change (commit 6eee363) 77.7 and 82.2 dB. ff_low_hot is also where the amplifier's
gain at full swing is lowest (62.1 dB, ota_ac above); which mechanism sets these figures was not
measured.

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
- **Common-mode loops.** A small PMOS differential pair holds the first-stage outputs at its
  reference gate by driving the first-stage NMOS loads, and the switched-capacitor CMFB drives
  that reference gate. On the first-stage loads or the tail directly the CMFB's sign would be
  wrong. The first cut drove the second-stage PMOS loads instead, where the loop reached only
  about 11 dB and 6 MHz; by the analysis in the design notes, the drivers answered each correction
  through the Miller capacitors.
  Through the reference gate, the output common mode is held through the drivers (about 23 dB and
  16 to 22 MHz), and the output loads sit on vbcm. The loop's branch runs at 60 µA so that its
  mirror master's pole stays above that crossover, and 1 pF on the control node sets the crossover
  for 64.5° of pm_cm1 at ff_hot. The pair is wide and short (48u/0.5u each half) for a low Vsg,
  so its tail keeps its Vdsat at 1.08 V with ss devices and bcs passives, where the first cut's
  8u/1u pair left the output common mode 37.9 mV off.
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
