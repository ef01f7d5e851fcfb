Design review
=============

The plan was reviewed before any circuit existed (R1 to R10), a second reading of the plan
added three cases later (C1 to C3), a review of the plan for the drawn core, the model and the
hold-phase noise added D1 to D6, and a review of the signed-off design at the edges of its ranges
added E1 to E11. F1 to F5 review the plan for the gain-boosted first stage, which is now built.
Each finding below has its failing case, its severity, the fix taken and the test or run of this
project that covers it. Where no test covers a finding yet, the reason is given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At the start of track at ff_hot and 1.32 V a bottom plate jumps from 0.35 V to 0.85 V while
       the boosted gate rises in 0.3 ns, so gate-drain reaches about 1.5 V.
     - serious
     - The switch gate rises no faster than the plate charges; stress is read on full-scale steps.
     - Row stress_step (step.vmax_v) at every corner.
   * - R2
     - At the end of track the node between the discharge cascode and its clocked NMOS falls first
       while the gate still sits near 2.1 V, so the cascode sees about 1.8 V.
     - serious
     - That node is held at VDD through track. Cb's bottom plate is grounded and the series PMOS
       opens before the pull-down starts.
     - Rows stress and stress_step; the stress log names the device and the pair.
   * - R3
     - With the Cb PMOS wells on the switch gate, the wells sit at 0 V in hold under p+ at VDD, so
       Cb never charges.
     - serious
     - Both Cb PMOS have their n-wells on Cb's top plate.
     - Rows function_typ, junction and swpair_junction; planted fault nwell_on_vdd, now in the
       layout script (the wells tapped to vdd), which LVS of swpair catches.
   * - R4
     - Gate-bulk was exempted for every conducting device, which would hide an NMOS gated by the
       boosted node at about 2 V gate-bulk.
     - serious
     - Only the two sampling NMOS carry a gate above VDD. The stress script exempts those two
       devices, found by their connections (D2), and only while their channel is on.
     - Rows stress and stress_step; unit tests
       ``test_gate_bulk_over_the_limit_on_another_device_is_reported`` and
       ``test_gate_bulk_over_the_limit_beside_the_switches_is_reported``.
   * - R5
     - In the hold-state operating point the top plates and the CMFB control node touch only
       capacitors and open switches, so the loops are open at DC and the amplifier rails.
     - serious
     - The loop and noise benches run the transient first, hold those nodes at their transient
       values (noisy=0 holders: open in the transient, 1 kΩ for the operating point, 1 GΩ in the
       small-signal analyses) and fail unless the operating point's output common mode and
       differential output lie within 5 mV of the transient's.
     - Loop and noise benches; unit tests ``test_operating_point_check_in_both_directions`` and
       ``test_operating_point_off_the_transient_fails``.
   * - R6
     - Sampled noise, second-stage noise and 1 kΩ flip switches add to 168 µV against 150 µV.
     - serious
     - Cs = 3 pF, Cc about 2.5 pF, flip switches at most 400 Ω; after D1, Cc 4.25 pF and flip
       switches at 173 Ω.
     - Row noise at 85 °C at every corner, which prints the sampled and hold-phase terms and the
       hold-phase noise by source group (input pair, first-stage loads, second stage, zero
       resistors, flip switches, the rest), failing unless the groups add up to the total within
       10 %; unit tests in tests/test_noise.py.
   * - R7
     - A 1 kΩ flip switch driving 0.4 pF puts a pole at 380 MHz and costs 8° of margin.
     - serious
     - Flip switches at most 400 Ω at mid-rail at ss_cold; second pole at least 2.5 times the
       unity-gain frequency.
     - Rows pm_dm and pm_cm at every corner.
   * - R8
     - Each Miller capacitor gets half the tail, so 60 V/µs needs more than the power budget.
     - moderate
     - The plan then set 0.8 mA and 50 V/µs. The noise redesign and the five-corner repair moved
       the budget: the whole IP now draws 2.09 mW at tt (power row), most of it in the amplifier, and the
       slew rate per side is 39.2 V/µs at tt and 20.3 V/µs at ss_hot (model bench's
       slew figure). The settling row, not a slew target, gates it.
     - Rows settle and power; project row settle_budget at ss_hot.
   * - R9
     - 66 dB of gain at mid-swing and 60 dB at the ends moves 1/A by 5·10⁻⁴, giving HD3 near
       −75 dBc.
     - moderate
     - At least 72 dB at mid-swing and 66 dB at ±0.25 V per side.
     - The loop bench prints gain_mid_db and gain_end_db; rows sfdr, sfdr_typ and sfdr_mismatch.
   * - R10
     - Cb at ten times the gate node gives 0.84 VDD of boost at 1.08 V and misses the Ron budget.
     - moderate
     - Cb at least 17 times the gate node's grounded capacitance; Ron sized at the boost reached.
     - Rows sfdr at ss_cold; row boost of the drawn pair (swpair_track.vgs_min_vdd ≥ 0.85, 0.961
       worst, at ff_hot, extracted, ``signoff run signoff/swpair.toml`` of 2026-12-25).
   * - C1
     - The SC-CMFB output has the wrong sign for the tail or the first-stage loads, so nothing sets
       the first-stage output common mode. Between two opposed current sources of about 63 kΩ each,
       a 2 % current mismatch moves the driver gates by about 0.16 V and the second-stage current by
       more than its standing value.
     - serious
     - A local loop, a small PMOS differential pair, holds the first-stage outputs at its reference
       gate by driving the first-stage NMOS loads. The first cut put the SC-CMFB on the second-stage
       PMOS loads and the reference gate on a driver replica (vref). Since D4's change the SC-CMFB
       drives that reference gate, with the refresh capacitors at vcm − vref, so its sign is right
       through the local loop and the drivers, and the output loads sit on vbcm.
     - Row pm_cm1 (loop.pm_cm1_deg, the local loop opened at the amplifier's cm1 pins) at every
       corner, read as a loop whose opened circuit has one right-half-plane pole (Design notes,
       "Whole circuit and benches"); row vocm_mismatch (sfdr.vocm_err_mv) in the fixed-seed
       mismatch run.
   * - C2
     - Once the extracted switch pair replaces the schematic, no extracted cap_cmim carries mm_ok=1,
       so every Cs and Cb unit might keep its nominal value in all 8 seeds, and sfdr_mismatch could
       only improve.
     - serious
     - The kit's mismatch library, which the mismatch run loads, defaults mm_ok to 1, so extracted
       units draw mismatch without the parameter. Shown in one run rather than assumed.
     - ``signoff sim signoff/trackhold.toml swpair_caps --corner tt --samples 2`` on the extracted
       pair (2026-12-25): the unit values of each group differ (Cs of the p side spread 0.22 % in
       seed 1 and 0.09 % in seed 2), and the same extracted unit reads 251.457 fF in seed 1 and
       251.533 fF in seed 2. The bench's measurement fails when a group or a unit's value is
       missing.
   * - C3
     - At the end of track the series PMOS opens with its gate at VDD while the switch gate is still
       near Cb's falling top plate, so the p+ on the switch gate sits about 0.47 V above its well,
       and no figure measures junctions.
     - serious
     - The series PMOS stays on until the clamp has grounded Cb's bottom plate and the switch gate has
       followed Cb's top plate down (a capacitor-timed release); every MOS source and drain junction
       is measured after start-up.
     - Rows junction (function.vfwd_v), junction_step (step.vfwd_v) and swpair_junction
       (swpair_step.vfwd_v), at most 0.3 V forward, at every corner; planted fault nwell_on_vdd.
   * - D1
     - The noise redesign priced at 1.9 mW leans on the zero resistor and on output capacitance; the
       measured attempts show the zero is a small lever, and output capacitance alone would need
       about four times the second-stage current, about 2.4 mW.
     - serious
     - The flip-around gates at 173 Ω, 2.5 pF across the outputs with twice the second-stage
       current (44 fingers), Cc 4.25 pF and Rz 610 Ω. The first-stage loads stay near n_f = 2.3,
       because n_f ≤ 1.5 does not fit under the first-stage outputs at ff_hot (design notes). No
       class-AB stage was needed for the noise: 1.44 mW at tt then, 1.49 mW since the common-mode
       change of D4.
     - Row noise at every corner, whose bench prints the hold-phase noise by source group and fails
       unless the groups add up to the total within 10 %; rows power and pm_dm. The ``.ci/run`` of
       commit 9dc0334 (2026-12-25, extracted pair) reads 128.4, 121.0 and 139.8 µV at tt, ss_cold
       and ff_hot, 1.49 mW at tt and 62.2° at ff_hot.
   * - D2
     - Extracted devices are renumbered, so an exemption held by instance name matches nothing, and
       the sampling switches' 2 V gate-bulk in track fails the stress rows at every corner.
     - serious
     - The stress and junction scripts find each sampling NMOS by its connections (gate on a net
       inside the pair, channel between inp and botp or inn and botn) and fail unless exactly one
       device, with all its parallel fingers, is found on each side.
     - Unit tests ``test_switches_of_an_extracted_pair_are_found_by_their_nets``,
       ``test_parallel_devices_of_one_switch_are_its_fingers`` and
       ``test_a_side_without_exactly_one_switch_fails`` on a renumbered netlist; rows stress and
       stress_step on the extracted pair, whose logs name the two eight-finger switches.
   * - D3
     - Once swpair has its layout key, a patch to its schematic reaches no simulation, so the n-well
       fault is no longer caught and a fault on a drawn device cannot move a model figure.
     - serious
     - The n-well fault is a patch to the layout script; the circuit fault moves into swtiming,
       which stays schematic, and removes most of the boost.
     - Fault nwell_on_vdd (tests/faults/nwell_layout.patch, caught by LVS of swpair); fault
       clamp_phase (tests/faults/clamp_phase.patch, caught by the boost row: 0.21 VDD at ss_cold).
       Its second entry, on the model's row model_sfdr, reads 38.9 dB under the patch in CI's
       fault run, which fails model_sfdr (``.ci/run`` of commit 9dc0334).
   * - D4
     - Capacitance added to ground for noise also loads the CMFB loop and lowers its crossover, so
       the 16 mV common-mode error at ss_cold grows to about 31 mV.
     - moderate
     - The capacitance that the noise needs goes across the outputs (xcdp and xcdn, 2 × 1.25 pF with
       opposite plates). The loop still reached only about 11 dB and 6 MHz through the output loads,
       so the CMFB now drives the reference gate of the first-stage common-mode loop and holds the
       output common mode through the drivers (about 23 dB, 16 to 22 MHz).
     - Rows vocm at every corner, vocm_mismatch at tt and vocm_mismatch_ss_cold, 8 seeds each, and
       pm_cm and pm_cm1. The ``.ci/run`` of commit 9dc0334 reads 2.0, 1.3 and 0.4 mV, 5.2 mV worst
       at tt and 7.4 mV worst at ss_cold (datasheet, Output common mode); pm_cm 74.0° and pm_cm1
       64.5° at ff_hot.
   * - D5
     - The refresh capacitors hold the sense capacitors at vcm − vbcm (since D4's change, vcm − vref),
       so replica offsets reach the output one to one (about 3.3 mV rms), leaving little of a 10 mV
       target.
     - moderate
     - The vbcm and driver replicas and the first-stage mirror master are 2 × 2 series-parallel
       stacks of one finger, four times the area at the finger's current. The offset estimate falls
       from 4.9 to 3.0 mV rms at ss_cold (design notes).
     - Rows vocm_mismatch (tt) and vocm_mismatch_ss_cold, 8 seeds each, in the same run as D4: 5.2
       and 7.4 mV worst. At ss_cold the seeds' means lie 2.8 mV rms about the nominal (sfdr bench
       with 8 seeds on the same circuit, 2026-12-25).
   * - D6
     - Five Cb units per side cannot share the array's centre with p and n alternating.
     - moderate
     - Six Cb units per side (1.5 pF) in rows 2 and 3 of the 6 × 6 core.
     - layout/swpair.py draws them so; DRC and LVS of swpair pass (``signoff run
       signoff/swpair.toml``, 2026-12-25).
   * - E1
     - ss devices at 1.08 V and 85 °C with wcs passives, inside the specified ranges but at no
       locked corner then: the step bench settled in 42.2 ns against 40 ns, the loop's unity-gain
       frequency was 30.6 MHz and SFDR 70.9 dB (68.96 dB in the worst of 8 seeds). The pair's gm
       falls by about 17 % from cold to hot at a flat tail current.
     - serious
     - ss_hot and ff_cold are locked corners. The first stage runs at 42 bias
       units rather than 28, with its pair, cascodes and loads at the same current density, so the
       pair's gm at ss_hot rises from 1.30 to 1.96 mS; the second stage has 60 fingers, Cc is
       4.9 pF and the zero resistor is rsil. The bias keeps rsil (F3).
     - Rows settle, pm_dm, pm_cm, pm_cm1, sfdr and sfdr_mismatch at ss_hot; project rows ugf
       (loop.ugf_mhz ≥ 41 MHz at every corner) and settle_budget (step.settle_ns ≤ 34 ns at
       ss_hot). The ``.ci/run`` of commit 9cacfc0 reads settling
       in 25.0 ns, a loop unity-gain frequency of 42.7
       MHz, pm_dm 69.1° and SFDR 79.8 dB at ss_hot.
   * - E2
     - On a 200 ns supply ramp to 1.32 V at ff and −20 °C the charging PMOS's p+ on vdd stood
       0.525 V forward of its well on Cb's top plate, and the junction rows are read only after
       start-up.
     - moderate
     - The ramp bench reads power-up from t = 0 on a 200 ns and a 1 µs ramp, and gives the forward
       bias, its duration above 0.3 V and the junction current from the kit's diode law and the
       drawn diffusion. The current stays far below 1 µA, so no power-up path was added.
     - Project rows ramp_junction and ramp_junction_slow (≤ 1 µA) at every corner; unit tests in
       tests/test_ramp.py. The same run reads at most
       0.489 V forward for 32 ns above 0.3 V
       at ff_cold on the 200 ns ramp; the largest bias is 0.659 V at ss_cold and
       the largest junction current 4.8 nA at ss_hot (datasheet,
       Power-up).
   * - E3
     - No wire load on phi1e, the boost timing nets, the inputs, the bias lines or vcm, while the
       extraction stops at the drawn cell's ports.
     - moderate
     - Every net between blocks carries an estimated cparasitic in circuits/trackhold.sp, and the
       loop bench's copy of the top level carries the same.
     - Every whole-circuit row; unit test
       ``test_loop_bench_is_the_top_level_opened_at_the_ota_outputs_and_first_stage_loop``.
   * - E4
     - At ff_low_hot and ff_hot the input pair, the output PMOS load and the NMOS cascode sat at
       or below their Vdsat, and the gain at ±0.25 V per side read 62.1 dB against a 66 dB budget.
     - moderate
     - The NMOS cascode's bias device (xvncb, 11.5u) keeps both the cascode at ss_cold and the loads
       at ff_hot out of triode after the first stage grew. The 50 mV per device that the fourth
       round asks is not reached at ss_hot and ff_hot (datasheet, Amplifier) and is left to the
       budget of the gain-boosted first stage.
     - The amplifier's stack table in the datasheet; crossings at ff_low_hot. The loop bench reads gain_min_db
       68.7 dB at ss_hot and 71.2 dB at ff_hot
       in the same run.
   * - E5
     - At ff and −20 °C an inverter of swtiming saw 1.3635 V gate-drain, its output 27 mV above
       vdd and its input 14 mV below ground; five more nodes reached 1.351 to 1.360 V at ff_hot.
     - moderate
     - Capacitors on the nodes of swtiming and clkgen that kicked past the rails, four times
       wider series-gate transmission gates with 35 fF on trk for the serp wire load, and a
       stronger enb driver. The largest device voltage misses the plan's 1.35 V by about 5 mV at ff
       (within the locked 1.37 V), and rail overshoot stays above 20 mV; each is on the pending
       list after three attempts.
     - Rows stress and stress_step at ff_cold; project rows stress_budget and stress_step_budget
       (≤ 1.35 V) and overshoot and overshoot_step (≤ 20 mV past a rail, boosted nodes left out by
       connection) at every corner; unit tests in tests/test_stress.py. The same run reads
       1.3552 V at ff_cold and a rail overshoot of
       39.9 mV at ss_cold, both on the pending list.
   * - E6
     - The vcmi law was fitted from 1.3 µs while vcmi still moved by 0.84 mV against a 1 mV
       ripple, and the datasheet put the resulting 1.6 dB gap down to a transistor mechanism.
     - serious
     - Each law is fitted only from the first start after which fits on the two halves of the
       remaining record agree within a tenth of its effect, and the fit fails when its rms
       residual passes a tenth. The datasheet's explanation of the gap is gone.
     - Model tests with unsettled synthetic records; goal model_sfdr_gap_db. The same run reads the model
       91.0 dB against the transistors' 89.7 dB at tt.
   * - E7
     - The model's β, unity-gain frequency and A(v) came from a deck with 400 Ω ideal flip
       switches, its own plate loads and servo sources on the top plates.
     - serious
     - The model bench runs the loop bench itself and takes β, the loop's unity-gain frequency
       and the gain at nine output levels from the whole circuit in hold. The separate amplifier
       deck is retired.
     - Model agreement at every corner (project goals). The same run meets the goal at tt, ss_hot and
       ff_hot and misses it at ss_cold and ff_cold (pending list, datasheet, Behavioural model).
   * - E8
     - The model bench stopped at ss_cold, because the noise deck's hold-state operating point at
       −20 °C put the outputs at −0.24 V.
     - moderate
     - The noise deck holds its sources at their final values and takes each state's operating
       point from a transient ramp of its own at the corner's temperature. The model runs at every
       corner, with its agreement as a goal of the project at each.
     - The model bench at the five corners in ``signoff run``. It ran at all five corners in the same
       run.
   * - E9
     - Single-line mutations of the measurements in a copy left every test passing.
     - serious
     - Every picker of a worst value is a named function tested with unequal values in both
       orders, and the model's extraction has known-answer tests on synthetic records.
     - tests/test_worst.py and tests/test_model.py; the mutation rerun in the design notes
       (Five corners: measurement tests), where no mutation passes.
   * - E10
     - A distribution's python3 refuses pip install as an externally managed environment; an
       unset PDK_ROOT and ``make plots`` before a run ended in tracebacks.
     - moderate
     - make and ``.ci/run`` install the packages into build/venv and put it first on PATH; make
       stops with one sentence for a missing kit or run folder.
     - ``make unit`` in fresh clones with the machine's python3 (3.11.7) and /usr/bin/python3
       (3.13.5), each with an empty HOME (2026-12-25); ``.ci/run`` on a clean clone of commit 9cacfc0 with an empty HOME.
   * - E11
     - Stale figures and claims in the documents, and the unwritten rule script absent from the
       pending list.
     - minor
     - The documents were read against the runs they name and corrected; signoff/pending carries
       the rule script under a key with no colon.
     - The README, datasheet and this table, each figure naming its run.
   * - F1
     - ff at 1.08 V and 85 °C: the five stacked Vdsats of the first stage add to 1.00 V, so 50 mV of
       margin on each needs 1.25 V; at ss_hot the tail and the NMOS cascode keep under 3 mV.
     - serious
     - Every stacked device budgeted again: the tail on a half-density bias of its own, a wider
       PMOS cascode with its gates lifted 45 mV, short NMOS cascodes, the load drains held by the
       boosters at 0.53 of the first-stage output level. At ss_hot every device keeps 45 mV or
       more; the exceptions (NMOS cascode and load at ff_hot, four devices at ff_low_hot, the
       booster's output PMOS at the slow corners) are named in the datasheet with their reason.
     - The stack table of the datasheet (Stack budget), from ota_op runs at the five corners and
       ff_low_hot on commit 8696d41; rows gain_min and noise at every corner in the ``.ci/run``
       of commit debd09d (82.0 dB and 146.4 µV at worst).
   * - F2
     - Boosting the PMOS cascodes needs their gates well above vss, which costs the pair 136 to
       217 mV at the slow and hot corners; the NMOS side alone reaches 80.5 dB at ss_hot only with
       an ideal booster.
     - serious
     - Only the NMOS cascodes are boosted, by two single-ended PMOS-input boosters; the PMOS side
       is made higher in resistance (the pair clear of its Vdsat, a 0.7u cascode); gain row at
       80 dB.
     - Row gain_min at every corner (82.0 to 89.6 dB in the ``.ci/run`` of commit debd09d). At
       ff_low_hot, a crossing, it reads 74.6 dB (loop bench, ``signoff sim`` at 169c649), recorded in the
       datasheet's crossings and not a row.
   * - F3
     - A PTAT resistor (rppd) in the beta multiplier holds the pair's gm only by raising the hot
       current, which puts the pair 23 mV into triode at ss_hot and moves vcmi up at ss_cold.
     - serious
     - The bias keeps rsil; the bandwidth at ss_hot comes from the pair's width and current (E1).
     - Rows settle, pm_dm and ugf at ss_hot and ss_cold and sfdr at ss_cold in the ``.ci/run`` of
       commit debd09d (23.7 ns, 68.2° and 41.8 MHz at ss_hot; 78.0 dB at ss_cold).
   * - F4
     - 12-bit settling at ss_hot: the output slews for about 11 ns and reaches 122 µV at 44.0 ns.
     - serious
     - Budgeted as slewing, booster recovery and linear settling; the booster loops cross over
       above the differential loop and below its second pole at every corner; the step bench
       reads settling to 122 µV. The 44.0 ns were not reproduced: the circuit before the boosters
       read 28.4 ns at ss_hot (design notes).
     - Rows settle_12b, pm_boost, boost_above_loop and boost_below_pole at every corner (31.0 ns
       at worst, ss_cold) and ugf_12b at ss_hot, which reads 41.8 MHz against 45 MHz and stands on
       the pending list, in the ``.ci/run`` of commit debd09d.
   * - F5
     - A third mismatch set at ss_hot and the booster benches push CI past 30 minutes.
     - moderate
     - The ss_hot mismatch SFDR is the make target ``make mismatch CORNER=ss_hot``; the tests and
       both sign-offs start together; the model-corner rows run in the first wave; the booster
       rail cases run at ss_cold and ss_hot.
     - CI time in the README; the make target's result in the datasheet (12-bit settling).
   * - G1
     - A 10 ns supply ramp puts the bias start-up pull-up (xsup) past 1.37 V, drain to source.
     - moderate
     - Rated for ramps of 200 ns or slower (Datasheet, Conditions).
     - Not run here; benches ramp in 200 ns or 1 µs.
