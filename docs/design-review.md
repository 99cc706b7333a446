# Design review table

The project's review table. The findings R1 to R11 come from the design review of the plan
("Design review of the plan, 2026-12-22", the plan's own review). Each row gives the finding in a line and what covers it
in the project now: a test in tests/ (file::test name), a row or check of a sign-off configuration, a
run (the command is named), or "not built yet: carried by" the row of signoff/pending that keeps the
part open. Where coverage is partial, the row says what is covered and what is not.

Only the HO buffer is built, for the lidar_pulse configuration. It has its sizing (predriver/sizing/buffer.py),
netlist (cells/ho_buffer.spice), layout (predriver/layout/ho_buffer.py), guard-ring check
(predriver/checks/guard_ring.py), bench (benches/buffer.sp) and sign-off configuration
(signoff/lidar_pulse.toml: the binding rows ho_buffer_rise and ho_buffer_fall, three stretch rows and three
faults). No binding row of the block's specification has been met: all of them stand on signoff/pending.

This table was written from a reading of the plan and of the files named here. No signoff run, no
`make predict` and no .ci/run was made to write it. Where a row speaks of a run, it names the command and
says whether it was made. The tests named here are those found in tests/ when the table was written. They
were run once then, with `.venv/bin/python -m pytest` on tests/test_sizing_buffer.py, test_buffer_bench.py,
test_devices.py, test_edge_model.py, test_spice.py and test_guard_ring.py::test_guard_ring_removed_fault_fails.
All 117 tests collected passed. The tree was commit 4a9ab24 plus changes not yet committed: tests/test_buffer_bench.py
and an edit to predriver/checks/guard_ring.py. `make unit`
runs every test.

## Findings R1 to R11

| id | the rule | covered now by |
|---|---|---|
| R1 | The pulse filter, not a stiff level-shifter load, must keep HO still during an HS slew. The pair runs at the least switching energy that the delay budget allows (largest R_L within t_LS, Ib = dV_min / R_L), so a 5 V/ns ramp moves both D nodes past the filter threshold. A slew run without C_f must then fail. If it does not, that is recorded and the fault is listed as a miss. The design is never weakened so that the fault gets caught. | Not built yet. Carried by unbuilt:cell:level_shifter (the least-energy sizing), unbuilt:cell:pulse_filter (C_f, and the schematic slew run at ss_m40 and ff_125 with and without C_f), unbuilt:faults:filter_cap_removed (the [[fault]]) and the row lidar_pulse:spec:slew_immunity. |
| R2 | The buffer's stage count must be at least 1, at every load, and of the parity that keeps HO in phase with HI. A path effort below 2 must not give N = 0 or a division by zero. | Partial. Built: `stage_count` in predriver/sizing/buffer.py picks the odd N >= 1 nearest ln F / ln 4. N taper stages plus the final stage make an even number of inversions, so OUT follows IN whatever F is. Tests: tests/test_sizing_buffer.py::test_stage_count_is_the_nearest_odd (effort 0.5 to 4^6.2, with F = 1.99 and the ties), ::test_stage_count_of_no_effort_fails (0, -1, NaN), ::test_chain_at_1_10_50_pf_keeps_out_in_phase and ::test_chain_with_effort_just_below_2_has_two_inverters (the sizing with the committed lidar_pulse device facts, with cload, or first_wn for F = 1.99, replaced); tests/test_buffer_bench.py::test_an_inverting_buffer_fails_its_delays (benches/buffer.sp on a copy of the schematic with one more inverter). From reading benches/buffer.sp (not run for this review): an inverted buffer would also fail the rows ho_buffer_rise and ho_buffer_fall of signoff/lidar_pulse.toml, because the deck looks for OUT's rise between 5 and 40 ns and, finding none, prints 30 ns (its defaults of 40 ns less 10 ns) against the 4 ns limit. Not covered: the 1 pF and 50 pF loads through the whole flow (configs/ holds lidar_pulse only; the rows of motor_predriver and bias_switch stand on signoff/pending), and HO against HI through the latch, which is not built (unbuilt:cell:rs_latch, unbuilt:cell:top_block, lidar_pulse:spec:ho_delay_on). |
| R3 | Edge and delay predictions must use the current averaged over the output swing from the DC sweep (10 to 90 % for edges), plus an input-slope term, in sizing and in prediction alike. A saturation-current model came out 35 % fast. | Partial. Built: `averaged_current` in predriver/devices.py (the 10 to 90 % and 50 % averages from the DC sweep). In predriver/sizing/buffer.py, `predict` carries the input-slope term K_SLOPE. `stages` sizes the final stage for the edge limit over the margin less that term, and takes the final stage's input edge from the taper of the sizing before (ITERATIONS = 4 sizings, starting from a step input). The run `make predict-lidar_pulse` (signoff extract, then `python -m predriver predict lidar_pulse`) writes the prediction table of the HO buffer alone at every corner and at HS = 0 and 5 V: predicted beside the schematic and the extracted simulation, in build/lidar_pulse/predictions.csv and docs/ho_buffer.md. It was not run for this review. docs/ho_buffer.md is that run's generated report, and this table quotes no figure from it. Tests: tests/test_devices.py::test_facts_from_sweeps_by_hand (the swing averages against a hand calculation) and ::test_edge_current_is_below_the_half_swing_current; tests/test_sizing_buffer.py::test_stage_step_by_hand and ::test_predict_two_stages_by_hand (the prediction, input-slope term included, by hand); tests/test_edge_model.py::test_stage_edges_agree_with_a_second_simulation (the final stage at tt_27 into 10 pF against a second simulation, within 30 %, with a skewed copy so that a swapped edge shows). That test drives the stage with a 20 ps step, so the input-slope term is not tried against a simulation there. No test tries `final_input_edge` or the iteration on its own. tests/test_sizing_buffer.py::test_step_edge_target_by_hand tries the target's formula, and ::test_sized_chain_meets_its_edge_target_at_every_corner holds the sized chain's predicted edges to the target at every corner. Not covered: the signoff rows predicted_delay and predicted_edges wait for the predict bench and the block: lidar_pulse:spec:predicted_delay, lidar_pulse:spec:predicted_edges. |
| R4 | The pulse width Tp must hold its margin over t_LS + t_f + t_latch at each of the seven corners, each term taken at the same corner, and Tp plus the D node's recovery must stay under 17 ns at the slowest corner. An input stage must swallow or stretch HI pulses shorter than T_min, so set and reset always come as a full pair. HO and LO must be low after 1 to 5 ns pulses. | Not built yet. Carried by unbuilt:cell:pulse_generator (the input stage, and the sizing report of the Tp margin per corner; predriver/sizing/pulse.py does not exist) and the rows lidar_pulse:spec:ho_short_pulse_state and lidar_pulse:spec:lo_short_pulse_state (the switching bench's pulses of 1, 2, 3 and 5 ns; benches/switching.sp is not written). |
| R5 | The latch must start reset for any supply ramp. This needs a level-sensing under-voltage reset on HB - HS, which holds reset and blocks set, draws at most 5 uA and counts in the idle row; an R-C power-on reset does not serve. The startup bench has its own budget: 40 us of transient at a 10 ns step, 30 s. | Not built yet. Carried by unbuilt:cell:rs_latch and the rows lidar_pulse:spec:startup_state (10 ns and 10 us ramps; benches/startup.sp is not written) and lidar_pulse:spec:idle_current. The reason on unbuilt:cell:rs_latch still reads "power-on reset", as in the locked list; the plan asks for the level-sensing under-voltage reset. |
| R6 | A missing edge must print a failing figure and never void a run. Each fault names one check or row. A sizing fault patches the sizing code or the configuration and rebuilds with make, so that netlist and layout change together. | Partial. Built: benches/buffer.sp gives every measure a default of its window, so a missing edge prints a failing figure, and it lists those measures in the bench's may_fail in signoff/lidar_pulse.toml. The three faults there each name one item: buffer_net_open patches the layout generator, rebuilds the layout with make layout-lidar_pulse and fails lvs:ho_buffer; hb_hs_swapped patches the subcircuit line of cells/ho_buffer.spice and fails lvs:ho_buffer; guard_ring_removed patches the layout primitives, rebuilds the layout and fails the command make check-guard-lidar_pulse. No sizing fault exists yet. Tests: tests/test_guard_ring.py::test_guard_ring_removed_fault_fails; tests/test_buffer_bench.py::test_an_output_that_never_rises_prints_failing_figures and ::test_an_output_that_never_falls_prints_failing_figures (benches/buffer.sp on a copy of the schematic without its final pfet or nfet); tests/test_spice.py::test_failed_measure_keeps_the_decks_failing_figure (the tool's own runs keep a deck's failing default). Not covered: the fault ls_narrowed (unbuilt:faults:ls_narrowed) and the bench test on a schematic with the set path cut (unbuilt:cell:level_shifter; the switching bench is not written). |
| R7 | Runs must stay short so that CI ends within 60 minutes. Each bench run takes at most 12 s of one core on the extracted block (switching at most 250 ns, 100 ps maximum step, "c" extraction). The three signoff runs go side by side. CI aims at 25 min on 8 cores. | Partial. .ci/run exists: it checks the tools, runs make venv and make test, and prints the CI's whole wall time at the end. It has not been run for this review. Not built yet, and no row of signoff/pending names the budget: the benches switching, slew, idle and startup are unwritten (they are carried by unbuilt:cell:top_block and the lidar_pulse:spec rows). Against the fix as built: make test runs the signoff runs one after another in a shell loop, not side by side; ho_buffer is extracted with parasitics = "rc", where the fix names "c" (the configuration gives the reason: the rails carry the final stage's peak current); benches/buffer.sp asks `tran 10p 70n`, whose 10 ps step ngspice also takes as its maximum step (the smaller of the step and a fiftieth of the span), under the plan's 100 ps; its timed run is under R9. |
| R8 | Every planted fault runs on every configuration, and the side-by-side signoff runs overlap the faults' tails, so that no configuration has a long tail of fault reruns. | Partial. The three faults of the parts built so far stand in signoff/lidar_pulse.toml, the only sign-off configuration. Not built: the configurations motor_predriver and bias_switch (no configs/ or signoff/ file; their spec rows stand on signoff/pending) and the faults ls_narrowed, filter_cap_removed and drain_spacing_cut (unbuilt:faults:*). The side-by-side runs are not built (see R7). .ci/run prints one wall time for the whole CI, not a time per configuration. |
| R9 | The run budget is counted in CPU seconds with the time step named, because the step decides the run time. Each bench is timed once on the extracted block. | Partial. The one bench built, benches/buffer.sp (`tran 10p 70n`: 10 ps step, which ngspice also takes as the maximum step, under the plan's 100 ps), was timed once on the extracted HO buffer (parasitics "rc"): the deck that `signoff sim signoff/lidar_pulse.toml buffer --corner ss_125,ff_m40` wrote for ss_125, HS = 0 V, rerun alone with `ngspice -b` and signoff's .spiceinit (one thread) on 2026-12-22 took 8.45 s wall, 8.33 s user, within the 12 s of one core. Not built yet: the benches of the block (switching, slew, idle, startup), carried by unbuilt:cell:top_block and the lidar_pulse:spec rows. |
| R10 | make mc takes one configuration per call, at tt_27 with 300 samples, outside CI (about 15 min on 8 cores as planned). | Not built yet. Carried by unbuilt:study:monte_carlo_300; the Makefile has no mc target. |
| R11 | While working, run only part of the sign-off: `signoff run --only drc,lvs,pex`, and `signoff sim` at two corners. Run one whole .ci/run at the end, and give its time in the closing note. | Partial. .ci/run exists and prints the CI's wall time, so a closing note can quote it. No whole .ci/run has been made for this review, and no time is quoted here. The partial commands are signoff's own (`signoff run signoff/NAME.toml --only drc,lvs,pex`, and `signoff sim signoff/NAME.toml BENCH --corner CORNER` at two corners; `signoff help drawn spec project` gives the form `signoff sim CONFIG BENCH [--corner tt]`). The Makefile offers the whole run per configuration (make signoff-NAME) and make test. |

## Second review

A second reading of the plan found three more cases. They are not in the design review of the plan. None
of the three was simulated: the parts they concern (pulse filter, RS latch, low-side path) are not
built. Each is written into the reason of its part's unbuilt:cell row on signoff/pending.

1. **A slew during a reset pulse can cancel the reset.** The filter blanks both inputs while an HS
   ramp drags both D nodes below HB together (common mode). If the ramp falls inside a reset pulse, the blanking can swallow the
   reset, and HO stays high while HI is low. The pulse width Tp must cover the slew blanking plus a
   fresh filter time and latch time (t_f + t_latch after the blanking ends), so that a cancelled set or
   reset is retried within the same pulse. The slew bench must step HS ramps through set pulses and
   through reset pulses, and count every final HO state that differs from HI. Carried by the pulse
   filter and the RS latch (unbuilt:cell:pulse_filter, unbuilt:cell:rs_latch) and by the slew bench
   (lidar_pulse:spec:slew_immunity).
2. **A low-side latch has no power-up reset.** The low side is a replica of the high-side receiver,
   latch included, but the plan's under-voltage reset watches HB - HS only. A latch in the replica has
   no reset, so LO can start high after VCC ramps with LI low. Any latch on the low side needs an
   under-voltage reset on VCC, and its current counts in the idle row. The startup bench must ramp VCC
   and read LO, settled at 0.5 V or less. Carried by unbuilt:cell:low_side_path and
   lidar_pulse:spec:startup_state. The locked row startup_state holds HO only (startup.ho_settled_v),
   so LO needs its own figure from the startup bench and a row of the project's own in
   signoff/lidar_pulse.toml.
3. **A slower ramp can pass both set and reset.** The filter is sized at 5 V/ns only. A slower HS ramp
   (0.7 V/ns, say) holds both D nodes longer than t_f in the window between the blocking threshold and
   the accepting threshold: there neither input is blocked, so both set and reset pass. The blocking
   threshold must be shallower than the accepting one at every corner and in every mismatch sample.
   t_f must be sized for the worst slew rate up to 5 V/ns, not at 5 V/ns alone. The slew bench must add
   ramps of 0.3 to 2 V/ns. Carried by unbuilt:cell:pulse_filter and lidar_pulse:spec:slew_immunity.

## Where this review lives

The issue asked for doc/design_review.rst. The project keeps its review in docs/design-review.md, in
Markdown, the path that the design review of the plan names for "the project's own review table". Section 5
of the architecture lists docs/ as "datasheets (generated), design notes". It names neither this file
nor its format, and says nothing of a doc/ folder or of reStructuredText.
