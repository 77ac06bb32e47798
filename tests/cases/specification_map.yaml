# Every item of the specification (../shared/specification.md, the user's words) and where it stands:
# `built:` the tests that exercise it (pytest node ids; each file must exist and define the function), or
# `open:` its entry on the open list (docs/open_figures.yaml): the not_built words of an item not built,
# or `block.row` of a measured miss. `misses:` (beside built) names the rows whose figures the item does
# not meet yet, each a miss on the open list. `note:` says how the item is read where that is not plain.
# `item:` is the specification's words, a verbatim fragment (whitespace collapsed); `kind:` one of
# command, table row, planted fault, CI rule, Phase 2, scope/other.
# Held by tests/flow/test_specification_map.py: an item in neither place, a test that no longer exists or
# an open entry that is not on the list fails it.

# ------------------------------------------------------------------ the opening paragraph
- item: "a rotated divider's residual is the product of timing asymmetry and element mismatch (1% times 0.1% gives 1e-5)"
  kind: scope/other
  built:
    - tests/model/test_divider.py::test_two_way_paper_result
    - tests/model/test_divider.py::test_four_way_product_form
    - tests/model/test_agree_stage.py::test_stretched_samples_agree_and_are_resolved
- item: "olswapdac keeps both views of one system in agreement"
  kind: scope/other
  built:
    - tests/model/test_agree_stage.py::test_nominal_samples_agree
    - tests/blocks/stage/test_stage_postlayout.py::test_extracted_agrees_with_the_model
- item: "the rail-to-rail class-AB I-to-V amplifier that the original left off-chip"
  kind: scope/other
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_system.py::test_stage_output_into_amplifier_typical
  misses: [amp.swing_low, amp.swing_high]
  note: the DAC's 0..1 mA spans 2.02..2.7 V at the output, not rail to rail (the swing rows' misses)
- item: "It targets SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim)"
  kind: scope/other
  built:
    - tests/blocks/amp/test_amp_sizing.py::test_template_has_only_kit_devices_and_cdl_primitives
    - tests/blocks/stage/test_stage_sizing.py::test_stage_subcircuit_has_no_ideal_element
    - tests/pdk/test_devices.py::test_fact_is_the_kits
- item: "It is written in Python with Jinja2 SPICE templates, batch ngspice, numpy/scipy and pytest"
  kind: scope/other
  built:
    - tests/flow/test_conformance.py::test_every_signoff_deck_is_the_datasheets_condition
    - tests/tools/test_ngspice_runs.py::test_a_warning_ngspice_prints_fails_the_run_and_is_quoted
  note: every deck the sign-off runs is rendered from the blocks' Jinja2 templates and read back; ngspice runs in batch
- item: "Layout comes from Python that writes Magic Tcl, with KLayout's SG13G2 decks for DRC and LVS"
  kind: scope/other
  built:
    - tests/blocks/stage/test_stage_mirror_quad.py::test_tcl_uses_kit_generators_without_ports
    - tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean
    - tests/blocks/amp/test_amp_layout.py::test_amp_clean

# ------------------------------------------------------------------ How it is used
- item: "olswapdac sim stage --corner mos_ss --mc 40 --seed 7"
  kind: command
  built:
    - tests/blocks/stage/test_stage_bench.py::test_full_monte_carlo
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/flow/test_open_figures.py::test_signoff_short_form_is_cis_monte_carlo
    - tests/flow/test_foundation.py::test_unknown_corner_is_refused
  note: mc 40 seed 7 at typical, ss 3.0 V 85 C and ff 3.6 V -40 C in the slow test and the sign-off; mc 8 seed 7 in CI
- item: "one 4-way rotated divider stage, transient over whole rotation periods"
  kind: command
  built:
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/blocks/stage/test_stage_plan.py::test_stretch_knob_lengthens_phase_1_only
  note: "the figures are averaged over whole rotation periods (the plan test: a window of exactly two)"
- item: "olswapdac agree stage --view extracted"
  kind: command
  built:
    - tests/blocks/stage/test_stage_postlayout.py::test_extracted_agrees_with_the_model
    - tests/model/test_agree_cases.py::test_verdict_of_the_mended_model
    - tests/flow/test_conformance.py::test_every_signoff_deck_is_the_datasheets_condition
- item: "feeds the element currents and phase timings of each MC sample into the numpy model and compares the averaged ratio error and ripple"
  kind: command
  built:
    - tests/model/test_agree_stage.py::test_inputs_come_from_the_transient
    - tests/model/test_agree_stage.py::test_nominal_samples_agree
    - tests/model/test_agree.py::test_agrees_with_closed_forms
- item: "olswapdac inl --stages 5 --passive 4 --dem off|on"
  kind: command
  built:
    - tests/model/test_inl.py::test_cli_writes_plot_and_figures
    - tests/model/test_inl.py::test_measured_weights
    - tests/blocks/stage/test_stage_bench.py::test_inl_from_the_measured_samples
    - tests/flow/test_gates.py::test_inl_dem_off_is_reported_and_validated
  misses: [stage.inl]
- item: "14-bit INL/DNL from extracted weights in the behavioural loop"
  kind: command
  open: "14-bit INL/DNL from extracted weights in the behavioural loop"
- item: "olswapdac amp bench loopgain|settle|fft|psrr|noise"
  kind: command
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_fault.py::test_cli_exit_code_of_the_design
    - tests/blocks/amp/test_amp_fault.py::test_bench_offers_no_fault
    - tests/flow/test_conformance.py::test_every_signoff_deck_is_the_datasheets_condition
- item: "olswapdac layout stage|amp"
  kind: command
  built:
    - tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean
    - tests/blocks/amp/test_amp_layout.py::test_amp_clean
- item: "olswapdac signoff"
  kind: command
  built:
    - tests/flow/test_open_figures.py::test_signoff_short_form_is_cis_monte_carlo
    - tests/flow/test_open_figures.py::test_signoff_verdict
    - tests/flow/test_signoff_plan.py::test_new_plan_reuses_the_nominal_samples_and_counts_its_sets
    - tests/flow/test_conformance.py::test_signoff_covers_every_condition_the_datasheets_list
  note: no test runs the whole sign-off (hours); its plan, every deck it runs and its verdicts are tested

# ------------------------------------------------------------------ Behind these commands
- item: "Hand sizing as code for the degenerated mirror quad and the switches"
  kind: scope/other
  built:
    - tests/blocks/stage/test_stage_sizing.py::test_report_rows_end_in_a_verdict
    - tests/blocks/stage/test_stage_sizing.py::test_element_sigma_from_kit_coefficients
    - tests/blocks/stage/test_stage_sizing.py::test_transfer_estimate_closed_form
    - tests/blocks/stage/test_stage_sizing.py::test_mirror_constants_match_the_kit
    - tests/flow/test_foundation.py::test_hand_analysis_is_generated_by_the_sizing_code
    - tests/flow/test_foundation.py::test_sizing_figures_against_independent_closed_forms
- item: "A 4-phase ring counter built from own 3.3 V logic"
  kind: scope/other
  built:
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/blocks/stage/test_stage_sizing.py::test_stage_subcircuit_has_no_ideal_element
    - tests/blocks/stage/test_stage_layout.py::test_part_clean
  note: one phase active per clock period and each phase 1 us long, read from the ring counter's outputs
- item: "with per-bit on-chip RC ripple filters"
  kind: scope/other
  built:
    - tests/faults/test_stage_faults.py::test_filter_cap_fails_ripple
    - tests/blocks/stage/test_stage_sizing.py::test_tau_filter_is_the_ladder_first_order_equivalent
    - tests/model/test_agree.py::test_ladder_steady_against_an_ode_solver
    - tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean
  misses: [stage.ripple_msb]
  note: the filters are built and pass the element-mismatch staircase at the rotation frequency (issue 17)
- item: "The amplifier: a two-stage Miller design with a class-AB output stage"
  kind: scope/other
  built:
    - tests/blocks/amp/test_amp_sizing.py::test_report_has_every_row_with_a_verdict
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_benches.py::test_loopgain_tian_agrees_with_open_loop_ac
- item: "an rppd feedback resistor"
  kind: scope/other
  built:
    - tests/blocks/amp/test_amp_layout.py::test_reference_is_the_template
    - tests/blocks/amp/test_amp_layout.py::test_amp_clean
    - tests/blocks/amp/test_amp_system.py::test_stage_output_into_amplifier_typical
- item: "a Verilog-A model through OpenVAF"
  kind: scope/other
  built:
    - tests/blocks/amp/test_amp_vamodel.py::test_model_compiles_into_build
    - tests/blocks/amp/test_amp_vamodel.py::test_model_agrees_on_gbw_and_settling
    - tests/flow/test_caches.py::test_osdi_compiled_once_per_source_text
- item: "an event-level numpy model of the divider"
  kind: scope/other
  built:
    - tests/model/test_divider.py::test_four_way_product_form
    - tests/model/test_divider.py::test_impulse_step_and_lost_gap
    - tests/model/test_divider.py::test_from_measurement_case
    - tests/model/test_agree_stage.py::test_nominal_samples_agree

# ------------------------------------------------------------------ the specification table
- item: "The specification table (3.0 to 3.6 V, -40 to 85 °C) is confirmed or revised from hand analysis at the first milestone and then fixed"
  kind: table row
  built:
    - tests/flow/test_foundation.py::test_conditions_cover_typical_and_two_extremes
    - tests/flow/test_foundation.py::test_every_specification_row_present_with_its_figure
    - tests/flow/test_foundation.py::test_hand_analysis_is_generated_by_the_sizing_code
    - tests/flow/test_conformance.py::test_the_extremes_are_the_datasheets_supply_and_temperature_ends
  note: every limit is the specification's figure; none is revised
- item: "Full scale: 1 mA"
  kind: table row
  built:
    - tests/flow/test_foundation.py::test_every_specification_row_present_with_its_figure
    - tests/flow/test_conformance.py::test_the_benches_read_where_the_datasheet_says
    - tests/blocks/amp/test_amp_benches.py::test_swing_rows_are_the_dac_range
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
  note: a design value; the MSB stage takes half of it, the amplifier's benches the whole 1 mA
- item: "Interchange clock: 1 MHz"
  kind: table row
  built:
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/flow/test_conformance.py::test_every_signoff_deck_is_the_datasheets_condition
    - tests/flow/test_conformance.py::test_the_benches_read_where_the_datasheet_says
- item: "Averaged stage ratio error after rotation: ≤ 3e-5, which is half an LSB at 14 bits"
  kind: table row
  built:
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_skewed_corners_and_ripple_cross_pairs
    - tests/blocks/stage/test_stage_bench.py::test_full_monte_carlo
    - tests/blocks/stage/test_stage_bench.py::test_ratio_error_converges_with_reltol
    - tests/blocks/stage/test_interchange.py::test_one_sample_of_three_without_interchange_refuses_the_rows
    - tests/blocks/stage/test_case_c3.py::test_case_c3_a_stage_that_does_not_rotate_passes_no_row_after_rotation
  note: read only from a window that shows the planned interchange; otherwise refused (exit 2)
- item: "Without rotation the error is only reported"
  kind: table row
  built:
    - tests/blocks/stage/test_stage_bench.py::test_transfer_is_not_touched_by_rotation
    - tests/flow/test_gates.py::test_the_stage_bench_reports_rotation_off_through_the_validation
- item: "MSB-stage ripple after filtering: ≤ 61 nA"
  kind: table row
  built:
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_skewed_corners_and_ripple_cross_pairs
    - tests/flow/test_foundation.py::test_stage_limits_just_past_their_edges
    - tests/blocks/stage/test_case_c3.py::test_case_c3_a_stage_that_does_not_rotate_passes_no_row_after_rotation
  misses: [stage.ripple_msb]
- item: "14-bit INL: ≤ ±1 LSB with rotation on"
  kind: table row
  built:
    - tests/blocks/stage/test_stage_bench.py::test_inl_from_the_measured_samples
    - tests/model/test_inl.py::test_cli_writes_plot_and_figures
    - tests/model/test_inl.py::test_dem_beats_static_and_equal_phases_are_the_static_free_case
  misses: [stage.inl]
  note: from stage 1's measured schematic samples with stages 2..5 scaled; from extracted weights it is not built
- item: "Amplifier output swing: 0.15 to 3.15 V into 2 kΩ ∥ 20 pF"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_benches.py::test_swing_rows_are_the_dac_range
    - tests/flow/test_foundation.py::test_swing_high_is_the_output_itself_at_every_supply
    - tests/flow/test_conformance.py::test_every_signoff_deck_is_the_datasheets_condition
  misses: [amp.swing_low, amp.swing_high]
- item: "GBW: ≥ 30 MHz"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_benches.py::test_loop_rows_are_the_worst_over_the_output_range
    - tests/blocks/amp/test_amp_benches.py::test_loopgain_tian_agrees_with_open_loop_ac
- item: "Phase margin: ≥ 60°"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_benches.py::test_loop_rows_are_the_worst_over_the_output_range
    - tests/blocks/amp/test_amp_fault.py::test_unfaulted_settles_and_its_phase_margin_is_held
  misses: [amp.phase_margin]
- item: "Full-scale settling to 0.024%: ≤ 1 µs"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_benches.py::test_settle_second_reading_and_hand_estimate
    - tests/faults/test_amp_faults.py::test_comp_open_fails_settling
- item: "THD at 20 kHz: ≤ -80 dB"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_benches.py::test_thd_second_reading_least_squares
    - tests/blocks/amp/test_amp_benches.py::test_fft_bench_floor_with_ideal_stand_in
- item: "Noise: ≤ 20 nV/√Hz at 10 kHz"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_benches.py::test_noise_bench_matches_4ktr
- item: "PSRR at 1 kHz: ≥ 60 dB"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/amp/test_amp_benches.py::test_psrr_ac_against_dc_sweep_of_the_supply
- item: "Quiescent current: ≤ 1.5 mA"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
- item: "Area: stage ≤ 0.4 mm²"
  kind: table row
  built:
    - tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean
    - tests/blocks/stage/test_stage_sizing.py::test_area_fits
    - tests/flow/test_gates.py::test_area_gate_just_past_the_limit
- item: "amplifier ≤ 0.05 mm²"
  kind: table row
  built:
    - tests/blocks/amp/test_amp_layout.py::test_amp_clean
    - tests/blocks/amp/test_amp_layout.py::test_floorplan_area_and_rows
    - tests/flow/test_gates.py::test_area_gate_just_past_the_limit
- item: "The agreement test fails if the behavioural and extracted views differ by more than 20% on ratio error or ripple for any seed"
  kind: table row
  built:
    - tests/blocks/stage/test_stage_postlayout.py::test_extracted_agrees_with_the_model
    - tests/model/test_agree_cases.py::test_verdict_of_the_mended_model
    - tests/model/test_agree_stage.py::test_nominal_samples_agree
    - tests/flow/test_gates.py::test_agree_command_verdict_just_past_the_limit
    - tests/flow/test_gates.py::test_agreement_limit_is_the_datasheets_and_judged_in_one_place
  note: held on every Monte Carlo sample of seed 7 (each sample its own draw); no test runs a second seed

# ------------------------------------------------------------------ Planted faults
- item: "Ring counter stuck, so there is no rotation: the ratio error must fail"
  kind: planted fault
  built:
    - tests/faults/test_stage_faults.py::test_stuck_fails_ratio_error
    - tests/faults/test_patches.py::test_folder_is_the_fixed_list
- item: "One phase stretched 30% together with one mirror device widened: the ratio error must fail"
  kind: planted fault
  built:
    - tests/faults/test_stage_faults.py::test_stretch_with_widen_fails_ratio_error_widen_alone_passes
    - tests/blocks/stage/test_stage_plan.py::test_stretch_knob_lengthens_phase_1_only
- item: "A mis-sized device alone is corrected by rotation and is not used as a fault"
  kind: planted fault
  built:
    - tests/faults/test_stage_faults.py::test_stretch_with_widen_fails_ratio_error_widen_alone_passes
    - tests/model/test_divider.py::test_mis_sized_element_alone_is_corrected
- item: "A filter capacitor shrunk: the ripple check must fail"
  kind: planted fault
  built:
    - tests/faults/test_stage_faults.py::test_filter_cap_fails_ripple
    - tests/blocks/stage/test_stage_bench.py::test_nominal_passes_ratio_error_and_ripple
- item: "The compensation capacitor halved: phase margin and settling must fail"
  kind: planted fault
  built:
    - tests/faults/test_amp_faults.py::test_comp_half_fails_the_phase_margin
    - tests/faults/test_amp_faults.py::test_comp_half_settling_is_a_listed_escape
    - tests/faults/test_amp_faults.py::test_only_comp_half_settling_escapes
    - tests/blocks/amp/test_amp_sizing.py::test_miller_capacitance_sets_only_the_miller_capacitors
  misses: [amp.settling]
  note: >-
    the phase margin catches it at every loop-gain condition; settling does not, and each settling case
    stands on the open list as a fault not caught (test_only_comp_half_settling_escapes holds that)
- item: "The behavioural model made to drop its timing term: the agreement check must fail"
  kind: planted fault
  built:
    - tests/faults/test_model_faults.py::test_drop_timing_fails_the_short_agreement
    - tests/faults/test_model_faults.py::test_drop_timing_fails_the_cases_and_closed_forms
    - tests/model/test_agree_stage.py::test_the_short_command_agrees
- item: "In layout, an opened feedback resistor, a shorted pair of divider outputs and a spacing cut must fail LVS and DRC"
  kind: planted fault
  built:
    - tests/faults/test_layout_faults.py::test_layout_fault_fails_only_its_check
    - tests/faults/test_layout_faults.py::test_judge_one_bad_item
- item: "A layout rule script checks the guard ring and dummies around the mirror quad"
  kind: planted fault
  built:
    - tests/faults/test_layout_faults.py::test_layout_fault_fails_only_its_check
    - tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean
    - tests/flow/test_gates.py::test_rules_guard_contacts_per_side
    - tests/flow/test_gates.py::test_rules_active_count_exactly

# ------------------------------------------------------------------ the first release and Phase 2
- item: "The first release is one stage plus the amplifier, agreeing across both views"
  kind: scope/other
  built:
    - tests/model/test_agree_stage.py::test_nominal_samples_agree
    - tests/blocks/stage/test_stage_postlayout.py::test_extracted_agrees_with_the_model
    - tests/blocks/amp/test_amp_system.py::test_stage_output_into_amplifier_typical
  misses: [stage.transfer_error, stage.ripple_msb, stage.inl, amp.phase_margin, amp.swing_low, amp.swing_high]
  note: built and agreeing in both views; no release while the open list holds a row
- item: "Phase 2 simulates all five switched stages"
  kind: Phase 2
  open: "Phase 2 simulates all five switched stages"
- item: "the passive 4-bit segment at transistor level on corner codes"
  kind: Phase 2
  open: "the passive 4-bit segment at transistor level on corner codes"
- item: "It also adds a glitch-and-kickback bench"
  kind: Phase 2
  open: "a glitch-and-kickback bench"
- item: "a datasheet with a deglitch-free step-response figure"
  kind: Phase 2
  open: "a datasheet with a deglitch-free step-response figure"

# ------------------------------------------------------------------ test inputs
- item: "Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/"
  kind: scope/other
  built:
    - tests/flow/test_specification_map.py::test_test_inputs_live_in_cases_or_fixtures

# ------------------------------------------------------------------ the CI rule
- item: "ngspice runs the short form of every test bench"
  kind: CI rule
  built:
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/model/test_agree_stage.py::test_nominal_samples_agree
    - tests/blocks/stage/test_stage_postlayout.py::test_extracted_held_against_limits
    - tests/blocks/amp/test_amp_postlayout.py::test_extracted_held_against_datasheet
    - tests/blocks/amp/test_amp_system.py::test_stage_output_into_amplifier_extremes_short
    - tests/flow/test_open_figures.py::test_ci_prints_the_list_whatever_the_outcome
- item: "a script holds each measured figure against the specification table at typical and at least two extreme corners"
  kind: CI rule
  built:
    - tests/flow/test_foundation.py::test_conditions_cover_typical_and_two_extremes
    - tests/flow/test_conformance.py::test_signoff_covers_every_condition_the_datasheets_list
    - tests/flow/test_open_figures.py::test_hold_fails_on_unlisted_misses_and_on_listed_passes
    - tests/flow/test_gates.py::test_every_row_passes_at_its_limit_and_fails_just_past
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/blocks/amp/test_amp_benches.py::test_row_meets_limit_or_is_listed
    - tests/blocks/stage/test_stage_postlayout.py::test_extracted_held_against_limits
    - tests/blocks/stage/test_stage_postlayout.py::test_extracted_agrees_with_the_model
    - tests/blocks/amp/test_amp_postlayout.py::test_extracted_held_against_datasheet
    - tests/model/test_agree_stage.py::test_nominal_samples_agree
    - tests/model/test_agree_stage.py::test_stretched_samples_agree_and_are_resolved
  note: >-
    at typical and the two extremes: the stage bench (mc 8), the extracted stage (mc 2, one period, with
    one sample of each stretched set for the agreement) and amplifier, and the model's agreement with the
    schematic (mc 2 per set) and with the extraction
- item: "plus a short fixed-seed Monte Carlo where matching matters"
  kind: CI rule
  built:
    - tests/blocks/stage/test_stage_bench.py::test_spec_checks_typical_and_extremes
    - tests/blocks/stage/test_stage_bench.py::test_same_seed_same_numbers
    - tests/blocks/amp/test_amp_benches.py::test_offset_mc_fixed_seed_is_reproducible_and_small
    - tests/flow/test_open_figures.py::test_signoff_short_form_is_cis_monte_carlo
- item: "table stays, a limit may be revised once, at the first milestone and from hand analysis"
  kind: CI rule
  built:
    - tests/flow/test_foundation.py::test_the_specification_states_each_figure
    - tests/flow/test_foundation.py::test_every_specification_row_present_with_its_figure
    - tests/flow/test_foundation.py::test_only_the_derived_rows_are_not_in_the_specification
  note: every row of the table is a datasheet row with the specification's figure as its limit; none is revised
- item: "figure is printed beside it"
  kind: CI rule
  built:
    - tests/flow/test_foundation.py::test_spec_table_prints_each_limit
  note: no limit is revised, so the limit `olswapdac spec` prints is the specification's figure itself
- item: "The central block is laid out whole"
  kind: CI rule
  built:
    - tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean
- item: "each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile)"
  kind: CI rule
  built:
    - tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean
    - tests/blocks/amp/test_amp_layout.py::test_amp_clean
    - tests/flow/test_gates.py::test_drc_count_one_fails_zero_passes
    - tests/flow/test_gates.py::test_drc_without_a_report_is_not_clean
    - tests/tools/test_mim_spacing.py::test_unexplained_box_fails_the_flow_verdict
- item: "matches its schematic in LVS with pins and device sizes"
  kind: CI rule
  open: "matches its schematic in LVS with pins and device sizes"
  note: >-
    partly built: the open list's entry names what of it is not built (missing) and the tests that build
    the rest (built)
- item: "no property errors"
  kind: CI rule
  built:
    - tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean
    - tests/blocks/amp/test_amp_layout.py::test_amp_clean
    - tests/flow/test_gates.py::test_lvs_one_device_or_net_off_fails
  note: both layouts match with device parameters compared; on the mirror quad one L 10 nm off fails
- item: "no black box of own cells"
  kind: CI rule
  open: "no black box of own cells"
- item: "meets its figures after parasitic extraction"
  kind: CI rule
  built:
    - tests/blocks/stage/test_stage_postlayout.py::test_extracted_held_against_limits
    - tests/blocks/stage/test_stage_postlayout.py::test_three_conditions_schematic_and_extracted
    - tests/blocks/amp/test_amp_postlayout.py::test_extracted_held_against_datasheet
  misses: [stage.transfer_error, stage.ripple_msb, amp.phase_margin]
- item: "memories also pass a transistor-level write-and-read pattern test on an array of at most 16x16 or a trimmed one"
  kind: CI rule
  built:
    - tests/flow/test_registry.py::test_the_real_blocks_in_order
  note: >-
    the design holds no memory: the registered blocks are exactly the divider stage and the amplifier, so
    there is no array to pattern-test; a block added to the registry (a memory or any other) changes
    that test, and a memory would then need its write-and-read test and an item here
- item: "a key device mis-sized"
  kind: CI rule
  built:
    - tests/faults/test_amp_faults.py::test_comp_half_fails_the_phase_margin
    - tests/faults/test_stage_faults.py::test_filter_cap_fails_ripple
    - tests/faults/test_layout_faults.py::test_layout_fault_fails_only_its_check
    - tests/faults/test_lvs_tolerance.py::test_default_comparer_tolerance_is_far_below_one_grid_step
  note: >-
    caught by the specification's checks (Miller capacitors halved: phase margin; filter capacitor
    shrunk: ripple) and by LVS (one MOS, one rppd and one cap_cmim of the stage and one MOS of the
    amplifier drawn one 5 nm grid step off, each on a copy with the full DRC deck clean)
- item: "a net shorted or opened in the layout, a spacing cut"
  kind: CI rule
  built:
    - tests/faults/test_layout_faults.py::test_layout_fault_fails_only_its_check
    - tests/flow/test_gates.py::test_lvs_one_device_or_net_off_fails
- item: "fails unless the specification, LVS and DRC checks catch them"
  kind: CI rule
  built:
    - tests/faults/test_amp_faults.py::test_comp_open_fails_settling
    - tests/faults/test_stage_faults.py::test_stuck_fails_ratio_error
    - tests/faults/test_layout_faults.py::test_layout_fault_fails_only_its_check
    - tests/faults/test_patches.py::test_folder_is_the_fixed_list
    - tests/faults/test_patches.py::test_no_fault_switch_in_src
- item: "ends within 60 minutes"
  kind: CI rule
  open: "ends within 60 minutes"

# ------------------------------------------------------------------ out of scope
- item: "other foundries' processes"
  kind: scope/other
  built:
    - tests/blocks/amp/test_amp_sizing.py::test_template_has_only_kit_devices_and_cdl_primitives
    - tests/blocks/stage/test_stage_sizing.py::test_stage_subcircuit_has_no_ideal_element
- item: "committed GDS, waveforms or extraction files"
  kind: scope/other
  built:
    - tests/flow/test_specification_map.py::test_no_built_output_is_committed
