# Datasheet: gate-boosted track-and-hold, IHP SG13G2, 1.2 V

Fully differential track-and-hold for the column ADC of an image sensor. It samples a 1 Vpp
differential input at 10 MS/s on bottom-plate capacitors through gate-boosted NMOS switches and
holds it by flipping the capacitors around a two-stage Miller amplifier that drives 1 pF per side.

Every figure on this page is from the **schematic** (estimated wire loads, junction areas, no
layout yet), from one `signoff run signoff/trackhold.toml` on 2026-12-25 of the circuits of this
commit. The switch pair is not drawn yet, so the specification's SFDR row, which asks for the
extracted pair, is shown here on the schematic only. Noise is an estimate from `.noise`, as the
specification defines it; ngspice has no periodic noise analysis.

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

## Pins (circuits/trackhold.sp)

| pin | direction | what it is |
|---|---|---|
| inp, inn | in | differential input |
| outp, outn | out | held differential output, valid at the end of phi2 |
| clk | in | bench clock; high is track |
| vcm | in | output common-mode reference, 0.6 V |
| vdd, vss | supply | 1.2 V and ground |

## Figures at every corner

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| held output minus sampled input (function) | ≤ 10 mV | 0.87 | 1.41 | 0.66 |
| SFDR, fin = 31/64 · fs, 64 samples (sfdr) | ≥ 66 dB | 85.3 | 75.5 | 108.0 |
| SFDR, fixed-seed mismatch, 8 samples at tt (sfdr_mismatch) | ≥ 66 dB | 84.7 worst | | |
| settling to 0.1 % after a 1 V step (settle) | ≤ 40 ns | 18.4 | 25.2 | 13.4 |
| phase margin, differential loop (pm_dm) | ≥ 60° | 71.7 | 75.3 | 63.7 |
| phase margin, CMFB loop (pm_cm) | ≥ 60° | 99.5 | 92.8 | 98.4 |
| phase margin, first-stage CM loop (pm_cm1) | ≥ 60° | 70.0 | 69.0 | 65.5 |
| bias start-up, to 90 % (startup) | ≤ 10 µs | 0.035 | 0.049 | 0.033 |
| output noise at 85 °C, estimate (noise) | ≤ 150 µVrms | **207** | **195** | **227** |
| output common mode, distance from 0.6 V (vocm) | ≤ 20 mV | 5.0 | 16.0 | 2.2 |
| output common mode, mismatch (vocm_mismatch) | ≤ 20 mV | 14.3 worst | | |
| largest device voltage, function bench (stress) | ≤ 1.37 V | 1.252 | 1.168 | 1.363 |
| largest device voltage, steps (stress_step) | ≤ 1.37 V | 1.252 | 1.165 | 1.363 |
| largest forward junction bias (junction) | ≤ 0.3 V | 0.237 | 0.223 | 0.232 |
| the same under steps (junction_step) | ≤ 0.3 V | 0.236 | 0.223 | 0.232 |
| the switch pair alone under steps (swpair_junction) | ≤ 0.3 V | 0.238 | 0.223 | 0.234 |
| power at 10 MS/s (power) | ≤ 2.2 mW | 0.96 | | |
| amplifier DC gain, mid-scale / +0.5 V (loop bench) | | 75.3 / 71.8 dB | 76.5 / 70.5 dB | 72.6 / 69.4 dB |
| loop unity-gain frequency (loop bench) | | 87 MHz | 78 MHz | 99 MHz |

The noise row is missed at every corner (bold); it stands on the pending list with its three
attempts in the design notes. The stretch row (SFDR ≥ 72 dB at tt) reads 85.3 dB. The behavioural
model and its rows are not built yet.

## Crossings

The specification's ranges also allow corners that cross the locked ones, so each block's
shortest bench was run once at the four corners below, outside CI. They are set in
`crossings/trackhold.toml`, which CI does not read, and `make crossings` runs the set. No HBT is
used, so the HBT models stay at typical.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | −20 °C | wcs |
| ff_low_hot | ff | 1.08 V | 85 °C | bcs |
| ss_bcs | ss | 1.08 V | −20 °C | bcs |
| ff_wcs | ff | 1.32 V | 85 °C | wcs |

Every figure in the tables below is from the schematic, from `signoff sim crossings/trackhold.toml
BENCH --corner CORNER` on 2026-12-25 of the circuits of this commit, with BENCH named above each
table and CORNER the column. A limit is a row of the locked limits, and a budget is from the
architecture (Track-and-hold architecture, Blocks and Budgets). Figures outside a limit or budget
are in bold and described after their table. ss_cold is the locked corner, repeated here for
comparison. Figures quoted for tt and ff_hot come from `signoff sim signoff/trackhold.toml BENCH
--corner tt` (or ff_hot) on the same day, also on the schematic. Amplifier device voltages in the
text are from the operating point of the ota_ac deck at the same corner.

### Whole circuit, full-scale steps

Schematic, `signoff sim crossings/trackhold.toml step --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| settling to 0.1 % (settle_ns) | ≤ 40 ns, budget about 27 ns | 25.4 ns | 23.6 ns | **34.8 ns** | 21.7 ns |
| largest device voltage (vmax_v) | ≤ 1.37 V | 1.165 V | 1.151 V | 1.165 V | 1.369 V |
| largest forward junction bias (vfwd_v) | ≤ 0.3 V | 0.190 V | 0.196 V | 0.194 V | 0.209 V |

At ss_bcs the settling row holds, but the figure is 8 ns over the budget. It is set by the first
long hold after start-up (1.30 µs), where the output common mode is still near 0.46 V. Later holds
settle in 20 to 26 ns as the common mode rises, and it is still 39 mV low at the end of the record
(see the amplifier's transient below). At ff_wcs the largest device voltage is the gate-source
voltage of the series PMOS xmrp at the first boost, 1.2 mV under the row. Its gate (serp) follows
Cb's bottom plate through a deliberately weak transmission gate and lags it by about 70 mV while
the boost rises, so the device sees Cb's 1.30 V plus that lag. ff_hot reads 1.363 V, and the switch
pair's step bench names the same device there. Note that the device-voltage budget of VDD is
exceeded at every corner, tt included, so the 1.37 V row is the binding limit.

### Bias start-up

Schematic, `signoff sim crossings/trackhold.toml startup --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| start-up, slowest of three cases (time_us) | ≤ 10 µs, budget 1 µs | 0.049 µs | 0.070 µs | 0.048 µs | 0.030 µs |

### Switch pair in track

Schematic, `signoff sim crossings/trackhold.toml swpair_track --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| lowest boosted Vgs (vgs_min_v) | | 1.058 V | 1.053 V | 1.055 V | 1.295 V |
| the same as a share of VDD (vgs_min_vdd) | ≥ 0.85 | 0.980 | 0.975 | 0.976 | 0.981 |
| on-resistance at mid-rail (ron_mid_ohm) | ≤ 150 Ω | 67.6 Ω | 62.0 Ω | 67.5 Ω | 46.3 Ω |
| boost lag behind the input (gate_lag_mv) | ≤ 5 mV | 2.20 mV | 0.12 mV | 1.90 mV | 0.06 mV |
| tracking error at the end of track (track_err_mv) | | 1.61 mV | 1.25 mV | 1.33 mV | 1.14 mV |
| spread of gate minus input (gate_in_spread_mv) | | 3.12 mV | 4.05 mV | 3.82 mV | 3.42 mV |
| largest device voltage (vmax_v) | ≤ 1.37 V | 1.145 V | 1.140 V | 1.142 V | 1.362 V |
| largest forward junction bias (junction_fwd_v) | ≤ 0.3 V | 0.185 V | 0.188 V | 0.188 V | 0.202 V |

### Switch pair under full-scale steps

Schematic, `signoff sim crossings/trackhold.toml swpair_step --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| gate-drain at the start of track (vgd_max_v) | budget ≤ 1.3 V | 1.144 V | 1.119 V | 1.131 V | **1.326 V** |
| gate turn-off after phi1 (gate_off_ns) | | 2.05 ns | 1.17 ns | 1.90 ns | 0.90 ns |
| series PMOS open before the pull-down (pd_gap_ps) | ≥ 200 ps | 697 ps | 373 ps | 615 ps | 300 ps |
| largest device voltage (vmax_v) | ≤ 1.37 V | 1.145 V | 1.145 V | 1.144 V | 1.365 V |
| largest forward junction bias (vfwd_v, swpair_junction) | ≤ 0.3 V | 0.194 V | 0.197 V | 0.197 V | 0.211 V |

At ff_wcs the gate-drain voltage at the start of track is 26 mV over the budget (ff_hot reads
1.316 V, also over it). The six-unit Cb boosts the gate to about 0.98 VDD, 1.29 V at 1.32 V, so the
budget leaves almost no room for the bottom plate's lag. At ff most of the boost arrives within
about 0.2 ns rather than over the intended 1 ns, while the plate is still 30 to 45 mV behind the
input.

### Flip-around and top-plate switches

Schematic, `signoff sim crossings/trackhold.toml holdsw_ron --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| flip switch, worst over 0.35 to 0.85 V (ron_max_ohm) | ≤ 400 Ω | 346 Ω | 70.9 Ω | 346 Ω | 45.3 Ω |
| flip switch at 0.6 V (ron_mid_ohm) | | 312 Ω | 67.9 Ω | 312 Ω | 44.1 Ω |
| top-plate switch (ron_top_ohm) | | 170 Ω | 103 Ω | 170 Ω | 60.3 Ω |

### Amplifier loop gain

Schematic, `signoff sim crossings/trackhold.toml ota_ac --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| DC gain at mid-swing (gain_db) | ≥ 72 dB | 76.7 dB | **67.8 dB** | 73.1 dB | 73.3 dB |
| DC gain at ±0.25 V per side (gain_end_db) | ≥ 66 dB | 74.9 dB | **61.1 dB** | 70.1 dB | 72.5 dB |
| loop unity-gain frequency (ugf_mhz) | ≥ 55 MHz | 75.4 MHz | 75.6 MHz | 106.2 MHz | 70.4 MHz |
| phase margin (pm_deg) | target 65° | 76.9° | 66.1° | 73.8° | 71.3° |
| feedback factor (beta) | about 0.85 | 0.876 | 0.852 | 0.856 | 0.875 |

At ff_low_hot the first stage has no headroom left. The input pair sits at the edge of saturation
(Vds 0.193 V against Vdsat 0.194 V) because its drain is held at the Vsg of the PMOS cascode
(0.63 V, gate on vss) while its source follows vcmi, which falls with the supply. At 0.85 V out the
output PMOS load has 0.23 V against a Vdsat of 0.25 V. The bcs rsil raises the reference current
to 12.9 µA, which raises every Vdsat. ff_hot reads 72.6 and 71.7 dB on the same bench, and the sfdr
bench still reads 81.5 dB at these conditions (below).

### Amplifier in hold, clocked

Schematic, `signoff sim crossings/trackhold.toml ota_tran --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| slew rate per side, 20 to 80 % (slew_vus) | ≥ 50 V/µs | **26.2 V/µs** | **38.0 V/µs** | **29.4 V/µs** | **32.9 V/µs** |
| settling to 0.1 % (settle_ns) | | 23.5 ns | 12.1 ns | 17.2 ns | 20.9 ns |
| output common mode, distance from 0.6 V (vocm_err_mv) | budget ±10 mV | **−13.1 mV** | **−10.1 mV** | **−36.4 mV** | −4.7 mV |
| amplifier current (iota_ua) | ≤ 1.5 mA | 568 µA | 888 µA | 853 µA | 739 µA |

The slew figure is under the budget at every crossing, as it is at tt (35.9 V/µs on the same bench).
It is taken over 20 to 80 % of a 0.24 V step per side, so it includes linear settling, and the
whole-circuit settling row holds.

At ss_bcs the output common mode is 36 mV low. The first stage's common-mode loop runs out of
headroom. Its tail (xcmt) sits 0.12 V under the supply, below its Vdsat of 0.17 V, because the
loop's sense pair rides one PMOS Vsg above vref (0.43 V). The tail then gives 16 % less than its
share, and the loop balances with the first-stage outputs 21 mV above vref. The drivers carry 38 %
more than the reference branch predicts, so the SC-CMFB must hold vctrl 26 mV below vbcm, and that
offset reaches the output one to one. At ss_cold the same tail keeps 6 mV over its Vdsat, and the
offset is 6 mV. That operating point, where an ideal servo stands in for the SC-CMFB, reads
−26 mV at ss_bcs and −7 mV at ss_cold, and the rest of the clocked figure is the SC-CMFB's own
residue.

### Bias

Schematic, `signoff sim crossings/trackhold.toml bias_op --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| reference current (iref_ua) | | 8.36 µA | 12.90 µA | 11.78 µA | 9.99 µA |
| block current (ibias_ua) | ≤ 60 µA | 40.7 µA | **66.0 µA** | 56.0 µA | 55.6 µA |
| start-up path once started (istart_ua) | ≤ 1 µA | 0.21 µA | 0.23 µA | 0.21 µA | 0.36 µA |
| input common-mode replica (vcmi_v) | about 0.3 V at 1.08 V | 0.360 V | 0.390 V | 0.319 V | 0.624 V |
| vbp_v | | 0.508 V | 0.596 V | 0.478 V | 0.865 V |
| vbn_v | | 0.326 V | 0.223 V | 0.343 V | 0.207 V |
| vbcm_v | | 0.499 V | 0.560 V | 0.468 V | 0.818 V |

At ff_low_hot the block draws 66.0 µA against 60 µA. The bcs rsil and 85 °C raise the reference
to 12.9 µA, and every branch follows it. ff_hot reads 75.3 µA on the same bench, so the budget is
missed at the locked fast corner as well.

### Clock generator

Schematic, `signoff sim crossings/trackhold.toml clkgen_tran --corner CORNER`, 2026-12-25.

| figure | limit or budget | ss_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| non-overlap, phi1 fall to phi2 rise (gap_12_ns) | 1 to 3 ns | 2.49 ns | 1.48 ns | 1.96 ns | 1.74 ns |
| non-overlap, phi2 fall to phi1 rise (gap_21_ns) | 1 to 3 ns | 2.51 ns | 1.54 ns | 1.98 ns | 1.81 ns |
| phi1e fall ahead of phi1 (lead_1e_ns) | 0.5 to 1.5 ns | 1.24 ns | 0.77 ns | 0.92 ns | 1.00 ns |
| phi1e rise after phi1 (rise_1e_ns) | | 0.27 ns | 0.16 ns | 0.25 ns | 0.12 ns |
| slowest 10 to 90 % edge (edge_ps) | ≤ 300 ps | 247 ps | 147 ps | 208 ps | 130 ps |
| largest skew to a complement (skew_ps) | | 63.5 ps | 31.6 ps | 52.5 ps | 29.2 ps |
| power (power_uw) | ≤ 100 µW | 17.5 µW | 17.2 µW | 15.3 µW | 33.8 µW |
| largest excursion past a rail (node_excess_v) | | 0.086 V | 0.036 V | 0.086 V | 0.027 V |

### Linearity

The sfdr bench is not part of this set. An earlier run on the schematic, with ff devices at
1.08 V and 85 °C, reads 81.5 dB SFDR (limit 66 dB) with the output common mode **11.6 mV** off
0.6 V, which meets the 20 mV row and misses the 10 mV CMFB budget.

## Curves (tt, schematic, same run)

![held-output spectrum](img/spectrum.png)
![settling after a full-scale step](img/settling.png)
![hold-state loop gain](img/loop.png)
![noise densities](img/noise.png)

`doc/plots.py` draws these four from the run folders of that run.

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
  switch's threshold rises with the input and its on-resistance follows the signal; this is the main
  track-phase distortion. The switch is 16 µm at minimum length, sized for under 150 Ω at ss_cold at
  the boost that Cb really gives (Cb = 5 × 250 fF, about 28 times the switch gate node), and the
  top-plate switches were widened to 16 µm so that their own nonlinear resistance does not add
  third-order distortion.
- **Amplifier gain.** The NMOS intrinsic gain of sg13_lv is only 25 to 35 at these lengths, so a
  plain two-stage amplifier reached about 55 dB. The first stage is telescopic (PMOS input, PMOS
  cascode with its gate on vss, NMOS cascode) and reaches 72 to 76 dB.
- **Common-mode loops.** The switched-capacitor CMFB drives only the second-stage PMOS loads, the
  one place where its sign is right. A small PMOS differential pair holds the first-stage outputs at
  the gate voltage of a driver replica, so the second-stage current does not follow first-stage
  mismatch.
- **Bias.** The beta multiplier runs on rsil, chosen for its positive temperature coefficient
  (+3100 ppm/K) against the multiplier's current that rises with temperature; the temperature effect
  alone was not measured, only the corners (8.4, 10.8 and 14.0 µA, bias_op block bench). Its NMOS
  run at l = 2 µm, where DIBL no longer moves the mirrors as it did at 1 µm.
- **Clock.** Non-overlap and the early phase phi1e come from NAND latches with rppd and cap_cmim RC
  delays, so the gaps hold at ss_cold (1.70 and 1.75 ns at tt, clkgen_tran block bench,
  2026-12-25, schematic).
