# radish track-and-hold

A fully differential gate-boosted track-and-hold for the column ADC of an image sensor, on IHP
SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, −20 to 85 °C). It samples a 1 Vpp differential
input at 10 MS/s on 3 pF bottom-plate capacitors through gate-boosted NMOS switches, flips the
capacitors around a two-stage Miller amplifier with switched-capacitor common-mode feedback, and
drives the ADC's 1 pF per side. The specification asks for 66 dB SFDR with the input near Nyquist.

Every block is a hand-written SPICE subcircuit on transistors and the kit's capacitors and
resistors, in `circuits/`. The core of the switch pair is also drawn, by a short klayout.db script
on the kit's PCells in `layout/`, and every whole-circuit bench simulates its extraction.

```
 clk ──► clkgen ──► phi1 phi1e phi2 (and complements) to every switch
                                                  ┌──────── bias ◄── vdd
 inp ─► ┌──────────────┐ botp ┌────────┐          │ vbp vbn vbcm vcmi
        │ swpair       ├─────►│ holdsw ├─► outp ◄─┴─ ota + SC-CMFB ──► outp, outn
 inn ─► │ (drawn)      │ topp │        ├─► outn        ▲      │         (1 pF each)
        │   ▲ swtiming │─────►│        │               vcm ◄──┘
        └──────────────┘ botn └────────┘
```

| block | file | what it is |
|---|---|---|
| swpair | circuits/swpair.sp, layout/swpair.py | the drawn core: both gate-boosted sampling NMOS, Cs = 12 × 250 fF and Cb = 6 × 250 fF per side in one common-centroid array with a dummy ring, the Cb charging and series PMOS with their n-wells on Cb's top plate, the discharge cascodes |
| swtiming | circuits/swtiming.sp | the boost sequencing chain, the clock-level transmission gates that lift Cb's bottom plate and drive the series PMOS gate, the bottom-plate clamps |
| holdsw | circuits/holdsw.sp | top-plate switches to vcmi on phi1e, flip-around transmission gates on phi2 (PMOS well switched to the output in hold), output short on phi1 |
| ota | circuits/ota.sp | PMOS-input telescopic first stage with regulated NMOS cascodes and a local common-mode loop, NMOS-driver second stage, RC Miller compensation, 2.5 pF across the outputs, SC-CMFB on the reference of the first-stage common-mode loop, output loads on vbcm |
| booster | circuits/booster.sp | the single-ended PMOS-input amplifier that regulates each NMOS cascode of the first stage, one per side |
| model | model/trackhold.sv, measure/model.py | real-number SystemVerilog model in Icarus, its parameters taken from block simulations at the corner it runs |
| bias | circuits/bias.sp | beta multiplier on rsil with its start-up device, mirrors, vbcm and the vcmi replica with its decoupling capacitor |
| clkgen | circuits/clkgen.sp | NAND-latch non-overlap generator with poly-MIM RC delays, the early phase phi1e, complements and drivers |
| trackhold | circuits/trackhold.sp | the top level |

## Getting started

A build machine needs the IHP SG13G2 kit, with `PDK_ROOT` set to the folder that holds
`ihp-sg13g2`, and these programs:

| program | used by |
|---|---|
| `signoff` (`signoff help`) | every bench and the sign-off |
| ngspice | every bench |
| Magic and Netgen | extraction and LVS of the drawn pair |
| Python 3 with KLayout's module (named by `PYTHON_EXE` when it is not python3) | the layout scripts |
| Python 3 with its venv module (python3-venv on Debian) | the measurements, tests and plots |
| Icarus Verilog (iverilog and vvp) | the model |
| GNU make | |

Two commands are run from the root of a clone:

    make
    make test

On first use `make` creates a virtual environment in build/venv and installs NumPy, pytest and
matplotlib from `requirements.txt` into it, because a distribution's python3 refuses `pip install`.
Every python3 that make, `.ci/run` and the benches' post scripts call is the one in build/venv. `make`
then draws the switch pair and runs the sfdr bench at tt with the extracted pair. It prints the
bench's figures (`sfdr_db`, `sndr_db`, `thd_db`, `vocm_err_mv`), the rows that read them with their
limits, and a last line that starts with "Not a sign-off". On a clean clone of commit debd09d with
an empty HOME it took 4 min 16 s of wall time (2026-12-26) and printed sfdr_db=88.354.

`make test` draws the switch pair, then runs the measurement tests, `signoff run` on the drawn pair
and `signoff run` on the whole circuit at the same time. Their outputs go to build/unit.log,
build/swpair.log and build/trackhold.log and are printed in that order once all three are done:
the count of tests passed, then each run's table of rows and its verdict line. Only SIGNOFF PASS is a
sign-off, and make test fails if any of the three fails. Without
`PDK_ROOT`, and for `make plots` before any `make test`, make stops with one line that says what to
do.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit debd09d with an
empty HOME, on 2026-12-26, which ran `signoff run` on both configurations at the five corners
(tt; ss at 1.08 V with wcs passives at −20 and 85 °C; ff at 1.32 V with bcs passives at 85 and
−20 °C). The whole-circuit rows simulate the extracted switch pair with the other blocks as
schematics ("extracted pair"); the pair's own row simulates its extraction with the schematic
swtiming. The model's rows come from the real-number model, whose parameters that run took from
block simulations with the extracted pair at each corner. signoff's table calls the whole-circuit
rows "on the schematic", because not every cell is extracted, while its logs name the extracted
devices. Noise is an estimate from `.noise`, as the specification defines it.

| row | limit | tt | worst corner | source | status |
|---|---|---|---|---|---|
| function_typ and function (held output minus sampled input) | ≤ 10 mV | 1.11 mV | 1.64 mV, ss_cold | extracted pair | met |
| sfdr (fin = 31/64 · fs, 64 samples from 2 µs) | ≥ 66 dB | 88.4 dB | 77.1 dB, ss_hot | extracted pair | met |
| sfdr_mismatch (8 fixed seeds at tt) | ≥ 66 dB | 85.5 dB worst | | extracted pair | met |
| sfdr_stretch (tt) | ≥ 72 dB | 88.4 dB | | extracted pair | met |
| settle (0.1 %, 1 V step) | ≤ 40 ns | 18.3 ns | 27.7 ns, ss_cold | extracted pair | met |
| pm_dm | ≥ 60° | 65.8° | 61.1°, ff_hot | extracted pair | met |
| pm_cm | ≥ 60° | 78.7° | 74.6°, ff_cold | extracted pair | met |
| startup (bias to 90 %) | ≤ 10 µs | 0.037 µs | 0.065 µs, ss_hot | schematic (bias alone) | met |
| noise at 85 °C (estimate) | ≤ 150 µVrms | 133.0 µVrms | 146.4 µVrms, ff_hot and ff_cold | extracted pair | met |
| vocm | ≤ 20 mV | 2.9 mV | 7.4 mV, ss_cold | extracted pair | met |
| stress (function bench) | ≤ 1.37 V | 1.233 V | 1.355 V, ff_cold | extracted pair | met |
| stress_step | ≤ 1.37 V | 1.229 V | 1.355 V, ff_cold | extracted pair | met |
| power (tt) | ≤ 2.2 mW | 2.08 mW | | extracted pair | met |
| model_sfdr (64 samples, no noise) | ≥ 66 dB | 91.2 dB | | model | met |
| goal model_sfdr_gap_db (model against sfdr_typ) | ≤ 3 dB | 2.81 dB | | model and extracted pair | met |
| model_sndr (4096 samples with noise, stretch) | | 69.3 dB | | model | printed |
| project row settle_12b (to 122 µV, 0.0122 % of the 1 V step) | ≤ 40 ns | 24.3 ns | 31.0 ns, ss_cold | extracted pair | met |
| project row gain_min (lowest DC gain over ±0.25 V per side) | ≥ 80 dB | 88.0 dB | 82.0 dB, ss_hot | extracted pair | met |
| project row pm_boost (booster loops) | ≥ 60° | 72.8° | 70.2°, ff_hot | extracted pair | met |
| project row sfdr_12b | ≥ 74 dB | 88.4 dB | 77.1 dB, ss_hot | extracted pair | met |
| project rows boost_above_loop and boost_below_pole (booster crossover within the window) | ≥ 1 | 1.36 and 1.33 | 1.04, ff_hot, and 1.11, ss_cold | extracted pair | met |
| project rows boost_reg, boost_recover_gnd and boost_recover_vdd (boosters from the ramp and from either rail) | ≤ 10 mV, ≤ 1000 ns | 4.98 mV | 8.28 mV, ss_cold; 432 and 132 ns, ss_cold | extracted pair | met |
| project row ugf_12b (loop crossover at ss_hot for 12-bit settling) | ≥ 45 MHz | | 41.8 MHz, ss_hot | extracted pair | pending |
| project row junction (forward junction bias after start-up) | ≤ 0.3 V | 0.171 V | 0.190 V, ss_cold | extracted pair | met |
| project row junction_step | ≤ 0.3 V | 0.170 V | 0.189 V, ss_cold | extracted pair | met |
| project row swpair_junction (switch pair alone) | ≤ 0.3 V | 0.157 V | 0.157 V, tt | extracted pair | met |
| project rows ramp_junction and ramp_junction_slow (charging PMOS during power-up) | ≤ 1 µA | 0.018 nA | 5.0 nA, ss_hot | extracted pair | met |
| project row pm_cm1 (first-stage CM loop) | ≥ 60° | 67.9° | 61.8°, ff_hot | extracted pair | met |
| project row ugf (loop unity-gain frequency) | ≥ 41 MHz | 63.7 MHz | 41.8 MHz, ss_hot | extracted pair | met |
| project row settle_budget (ss_hot) | ≤ 34 ns | | 23.7 ns, ss_hot | extracted pair | met |
| project rows stress_budget and stress_step_budget | ≤ 1.35 V | 1.233 V | 1.355 V, ff_cold | extracted pair | pending |
| project rows overshoot and overshoot_step (rail overshoot) | ≤ 20 mV | 28.6 mV | 39.8 mV, ss_cold | extracted pair | pending |
| project row vocm_mismatch (8 seeds at tt) | ≤ 20 mV | 4.4 mV worst | | extracted pair | met |
| project row vocm_mismatch_ss_cold (8 seeds at ss_cold) | ≤ 20 mV | | 9.0 mV worst | extracted pair | met |
| project goals model_sfdr_gap_CORNER_db (model against the transistors) | ≤ 3 dB | | 0.37 dB at ss_cold, 2.33 dB at ss_hot; 5.73 dB at ff_hot and 5.27 dB at ff_cold | model and extracted pair | pending at ff_hot and ff_cold |
| planted fault startup_miswire (start-up) | caught | caught | | schematic bias | met |
| planted fault booster_starved (one bias unit in each booster's tail) on boost_above_loop | caught | caught | | extracted pair | met |
| planted fault clamp_phase on model_sfdr | caught | the model bench stops under it, no figure | | model | pending |
| drawn pair: DRC and LVS | zero errors, match | no violation, 44 devices and 14 ports match | | layout | met |
| drawn pair: row boost (lowest boosted Vgs in track, share of VDD) | ≥ 0.85 | 0.963 | 0.863, ss_cold | extracted pair | met |

Figures at every corner, power-up and the boosters' start-up, the hold-phase noise by source
group, the amplifier with its stack budget, 12-bit settling with the ss_hot mismatch run, the model
with its third harmonic split by mechanism, the crossings of the specified ranges, the drawn cell,
the main curves and what was changed for this process are in the Datasheet, in the doc folder.

Every locked row is met at the five corners, and so are the project's 12-bit rows settle_12b,
gain_min, pm_boost and sfdr_12b. `signoff/pending`, which CI prints, holds what is not met: the
plan's 1.35 V device-voltage budget (missed by 5 mV at ff), its 20 mV rail-overshoot budget and its
45 MHz loop crossover at ss_hot for 12-bit settling, each after three recorded attempts; the
model's agreement at ff_hot and ff_cold, where the transistor figure near −100 dBc is the
simulator's; the clamp fault on the model's row, which the model bench does not turn into a
figure; and the project's own script for two of the kit's rules. So `signoff run
signoff/trackhold.toml` ends SIGNOFF OPEN, which is not a sign-off.

The project needs the `signoff` command (installed on the build machine; `signoff help`), ngspice
with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and Netgen, KLayout's Python module, Icarus Verilog
(iverilog and vvp), GNU make and Python 3 with its venv module (see Getting started). `signoff run
signoff/swpair.toml` signs off the drawn pair (kind analog): DRC, LVS, extraction, its boost row at
the five corners and its two planted faults. `signoff run signoff/trackhold.toml` judges every row of
the locked limits at the five corners and in the fixed-seed mismatch run, with the extracted pair,
the model's rows and goals at every corner, the project's own rows and the three planted circuit
faults (the start-up device, a starved booster, and the swtiming clamp on the model's row). Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list, and is not a
sign-off.

The specification also asks for a script of the project's own that measures two of the kit's rules
(LU.b and the wide-line spacing rules). That script is not written, because signoff's DRC runs the
kit's main and maximal decks, which contain both rules, and the layout keeps substrate ties within
10 µm of every N+ area and 0.6 µm beside every wide line by construction. It stands on the pending
list under the key rule_script with that reason.

    make            # the sfdr bench at typical with the extracted pair, printing its figures (4 min 16 s, `make` on a clean clone of debd09d, 2026-12-26; the budget is 10 min)
    make model      # the model bench at typical: block simulations, then the model (6 min 25 s at tt on one thread, signoff sim at 4255160, 2026-12-26)
    make test       # what CI runs: the measurement tests, the layout, then signoff run on both configurations
    make bench BENCH=step CORNER=ss_cold
    make bench BENCH=sfdr SAMPLES=8   # with the fixed-seed mismatch run
    make mismatch CORNER=ss_hot       # the sfdr bench's 8 fixed seeds at one corner, outside CI; log in build/mismatch_ss_hot.log
    make -k -j4 crossings             # the crossing corners, outside CI
    make plots                        # the datasheet's curves, from the last signoff run

`.ci/run` installs what it uses (Icarus and python3-venv too, when they are missing), makes the
virtual environment, prints `signoff/pending` and runs `make test`. On a clean clone of commit
debd09d with an empty HOME it took 26 min 31 s of wall time on 8 cores (2026-12-26), within the
30-minute aim. It exited 0 and ended SIGNOFF PASS for swpair and SIGNOFF OPEN for trackhold, with
every failing item on the pending list.

## Layout of the project

- `circuits/`: one block a file, each device with the reason for its size.
- `layout/`: the klayout.db script that draws swpair on the kit's PCells (`make layout` writes
  build/layout/swpair.gds, which is never committed) and the script that draws its picture.
- `benches/`: plain ngspice decks, one for each row of the specification (function, sfdr, step,
  loop, noise, startup), the power-up ramp, the boosters' start from either rail
  (boost_start_gnd, boost_start_vdd), and `benches/blocks/` for each block alone.
- `measure/`: the Python measurements that the benches run as post scripts, and the model bench's
  command, with tests in `tests/`.
- `model/`: the real-number model and its Icarus bench; `benches/model/` holds the block decks that
  give its parameters.
- `tests/faults/`: the planted faults, patches that `signoff run` applies to a copy.
- `signoff/`: both configurations, the locked limits and the pending list.
- `crossings/`: the configuration of the crossing corners, which CI does not run.
- `doc/`: the datasheet, the design review table, the design notes (each failure met, with cause and
  fix) and the plots of the datasheet (`doc/plots.py` makes them from run folders).
