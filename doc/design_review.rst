Design review
=============

The plan was reviewed before any circuit existed (R1 to R10), a second reading of the plan
added three cases later (C1 to C3), and a review of the plan for the drawn core, the model and the
hold-phase noise added D1 to D6. Each finding below has its failing case, its severity, the fix
taken and the test or run of this project that covers it. Where no test covers a finding yet, the reason is given.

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
     - Amplifier budget 0.8 mA, slew target 50 V/µs.
     - Rows settle and power.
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
