Design review
=============

Each row is a finding of the design review of the plan (R1 to R11), of the review of the changed plan
(C1 to C4), of the second review (S1 to S3), found while building the receiver (P1) or the high side (H1
and on), of the review of the plan after the high side (D1 to D4), found while building the low side and the
whole block (B1 and on), found by the device-voltage check (V1 to
V3), of the review of the swing limiter (L1 and on), or found while the stage models were rebuilt (M1 and on),
with its failing case, the fix that the plan now carries and what covers it. Where the part is
not built yet, the last column names the row of ``signoff/pending`` that keeps it open. Severity is high where the block would ship broken or sign-off could not catch the fault,
medium where a figure or budget would be missed, and low for the way of working.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - At 1.24 mA into about 3 kOhm a 5 V/ns HS ramp moves each D node by only 0.36 to 0.46 V, far from the
       filter's 2.5 V threshold, so removing C_f changes nothing and the planted fault can't fail.
     - high
     - The pair runs at the least switching energy that the delay budget allows, so a ramp drives both D
       nodes past the threshold and the filter carries the row. The slew bench runs without C_f before the
       fault is written. If nothing fails, the fault is listed as a miss.
     - Run: ``python -m predriver.slew_study lidar_pulse`` (doc/lidar_pulse/slew_study.md) at every corner, 5
       and 1 V/ns, with and without C_f. No run toggles HO, and with the filter capacitors left out of a copy of
       the cells the slew, slew_in_pulse and slew_slow benches pass at every corner, so the fault is not written
       (see P1 and D2). Open: ``unbuilt:faults:filter_cap_removed``.
   * - R2
     - N = round(ln F / ln 4) takes both parities over 1, 10 and 50 pF, so one configuration's HO is
       inverted. F under 2 gives N = 0 and a division by zero.
     - high
     - N is the odd integer of at least 1 nearest ln F / ln 4, so the chain always inverts an even number of
       times.
     - ``tests/test_sizing_buffer.py`` (stage count over efforts from 0.5 to 4^6.2, the chain at 1, 10 and
       50 pF, F just under 2). ``tests/test_buffer_bench.py::test_an_inverting_buffer_fails_its_delays``.
       Through the latch: ``lidar_pulse:spec:ho_delay_on``.
   * - R3
     - The edge model 0.8 V C / (W Idsat) gave 0.24 ns where ngspice gave 0.36 ns (tt) and 0.29 against
       0.45 ns (ss, 125 C). The prediction fails and the final stage comes out 1.5 times too small.
     - medium
     - Sizing and prediction use the current averaged over the 10-90 % swing from the DC sweep, plus an
       input-slope term.
     - ``tests/test_edge_model.py`` (one stage against a second simulation). The prediction table
       ``doc/lidar_pulse/ho_buffer_predictions.md`` from ``python -m predriver predict lidar_pulse``.
       Block rows: ``lidar_pulse:spec:predicted_delay``, ``lidar_pulse:spec:predicted_edges``.
   * - R4
     - Tp / t_f fell from 0.65 to 0.41 between ss at -40 C and at 125 C in stand-in runs. A HI pulse shorter
       than Tp gives a set and a reset only as wide as itself, so the set can pass, the reset be lost and HO
       stay high.
     - high
     - Tp meets its margin over t_LS + t_f + t_latch at every corner. An input stage swallows or stretches
       short pulses, so set and reset always come as a pair.
     - ``predriver/sizing/pulse.py`` sizes Tp at all eight corners and both supplies, each term at its own point
       (least ratio 2.13 at ff_125 against a margin of 2, and 2.21 against the simulated stage times,
       doc/lidar_pulse/high_side_predictions.md), and the hold gate stretches a short HI pulse to T_min
       (doc/high_side.md). The high_side bench's pulses of 1, 2, 3 and 5 ns run at every corner and both HS
       values (row high_side_short_pulse_state, on the schematic). ``tests/test_sizing_pulse.py``. Open: the
       block's rows ``lidar_pulse:spec:ho_short_pulse_state``, ``lidar_pulse:spec:lo_short_pulse_state`` and the
       layout, ``unbuilt:cell:pulse_generator``.
   * - R5
     - An R-C power-on reset needs a time constant above the slowest ramp, so the startup bench outgrows its
       run budget, and a ramp slower than the time constant leaves the latch in a random state.
     - high
     - A level-sensing under-voltage reset on HB - HS holds the latch reset and blocks set. It draws at most
       5 uA, counted in the idle row. The startup bench gets 40 us at a 10 ns step.
     - Not built: ``unbuilt:cell:rs_latch``, ``lidar_pulse:spec:startup_state``,
       ``lidar_pulse:spec:idle_current``.
   * - R6
     - When the narrowed level shifter misses a set, the delay measure fails and voids the run, which is no
       catch. A patch to the netlist alone leaves the layout wide.
     - medium
     - Every measure prints a failing figure when its edge never comes. Each fault names one row, and a sizing
       fault patches the sizing or the configuration and rebuilds with make.
     - ``benches/buffer.sp``, ``benches/receiver.sp``, ``benches/receiver_slew.sp`` and their ``may_fail``
       lists. ``tests/test_buffer_bench.py`` and ``tests/test_receiver_bench.py`` (outputs that never rise or
       fall, the set or reset device cut). The fault ``ls_narrowed`` rebuilds with ``make netlist-lidar_pulse``
       and fails ``spec:receiver_delay_on/schematic``.
   * - R7
     - About 109 runs a configuration at 30 s each is 82 min of rows alone on 2 cores, past the 60-minute bar.
     - high
     - Bench runs of at most 12 s of one core at a 100 ps maximum step. The three signoff runs go side by
       side.
     - ``.ci/run`` prints its wall time. Today ``make test`` runs one configuration. Not built:
       ``unbuilt:cell:top_block`` and the block's benches.
   * - R8
     - Each fault reruns its row after the rows, so ``ls_narrowed`` adds about 10 minutes of tail to each
       configuration.
     - medium
     - Faults stay on every configuration. The side-by-side runs overlap their tails.
     - The faults of the HO buffer run in ``signoff run signoff/lidar_pulse.toml``. Not built:
       ``unbuilt:faults:ls_narrowed`` and the other configurations (``motor_predriver:spec:*``,
       ``bias_switch:spec:*``).
   * - R9
     - A 430-device stand-in took 116 s at a 10 ps step and 29 s at 100 ps, plus about 5 s to read the
       combined library.
     - medium
     - The budget is counted in CPU seconds with the time step named.
     - The buffer bench on the extracted buffer at ss_125 took 8.45 s wall and 8.33 s of one core (the run
       recorded when the buffer landed). The receiver bench took 2.2 s and the receiver slew bench 2.8 s of one
       core at ss_125 (signoff's decks rerun alone with one thread). Not built: the block's benches.
   * - R10
     - ``make mc`` with 300 samples on two benches is about 620 runs, 39 min on 8 cores a configuration.
     - low
     - One configuration per call, at tt_27.
     - Not built: ``unbuilt:study:monte_carlo_300``.
   * - R11
     - A whole CI run on a clean clone takes a third of a working session.
     - low
     - Partial sign-off while working, one whole ``.ci/run`` at the end.
     - The closing note of each change gives the CI time.
   * - C1
     - A falling HS ramp shrinks a pulse's own drop to dV - SR R_L C_D. At dV = 3.75 V, V_sw = 2.5 V,
       R_L C_D = 1.82 ns and Tp = 8 ns, a 0.7 V/ns fall that starts with the set leaves D_set past V_sw for
       1.05 ns, less than t_f, so the set is lost.
     - high
     - Tp covers the longer blanking of the two ramp directions from the worst start time, plus t_f + t_latch.
       Own rows ramp both ways at several rates from several points inside set and reset pulses.
     - ``predriver/sizing/pulse.py`` computes the blanking of rising and falling ramps with C_g (see P1) and
       sizes Tp to cover the longer one from the worst start plus a fresh t_f + t_latch. For lidar_pulse both
       are 0 at every corner (doc/lidar_pulse/high_side_predictions.md). ``tests/test_sizing_pulse.py``. The rows
       slew_immunity (four in-pulse ramps on the block) and high_side_slew_in_pulse (rising and falling 5 V/ns ramps
       from 0.5 to 13 ns after set and reset edges) pass at every corner on the schematic.
   * - C2
     - The ss pair is weaker hot than cold at 1.8 V gate drive (1.24 against 1.00 mA). At ss, 125 C with low
       passives the swing is 0.78 of its ss, -40 C value, and 0.61 at low supply, so a margin chosen at
       ss, -40 C misses the set. No locked corner has ss hot with low passives.
     - high
     - dV_min is taken over process, temperature, passives and low supply at the D node's final bias. The
       project adds the corner ss_125 with low res and cap, and the crossings run the switching bench.
     - ``predriver/sizing/level_shift.py`` takes dV_min and the settled swing at every corner with the
       project's corner ss_125_low (low res and cap), which is the weakest (HB - D of 3.97 V at the nominal supply
       and 3.14 V at the low one, doc/lidar_pulse/swing_study.md). The receiver rows
       run at the nine corners, ss_125_low_supply included, and the facts hold the low supply at every corner.
   * - C3
     - At HS = 5 V each pulse starts at Vds = 10 V, where body current is about ten times the channel
       current. D crosses HB - 2.5 V after 2.17 ns at HS = 0 and 0.35 ns at HS = 5 V (tt, 27 C), about 2 ns of
       the 3 ns mismatch budget that a delay line can't copy.
     - high
     - t_LS is computed at both HS values with body current. Their difference is a named share of the
       mismatch budget and caps R_L C_D.
     - t_LS at HS = 0 and 5 V from an integration with the measured drain current, body current included
       (doc/lidar_pulse/receiver_predictions.md). The receiver's delay at ss_125 is 6.57 ns at HS = 0 V and
       6.09 ns at HS = 5 V (signoff run of receiver_delay_on/schematic). The block's skew holds it (D4).
   * - C4
     - The least-energy pair needs about 54 uA, which a nfet_g5v0d10v5 at the least width gives, so the fault
       "level-shift device narrowed" has no width left to remove.
     - medium
     - R_L C_D sits in a window. The pair's current is set by channel length, with the width several times
       the least.
     - The pair is 2.1 um wide, and a width sweep first missed the set between 1.3 and 1.4 um at ss_125_low.
       The fault ``ls_narrowed`` (1 um) fails ``spec:receiver_delay_on/schematic``.
   * - S1
     - An HS ramp inside a reset pulse blanks both filter inputs, the reset is lost and HO stays high while
       HI is low.
     - high
     - Tp covers the blanking plus a fresh t_f + t_latch, so a blanked set or reset passes again within its
       pulse.
     - The rows slew_immunity and high_side_slew_in_pulse at every corner on the schematic. No ramp blanks the
       filter at the schematic's C_g, so no bench yet shows a blanked pulse taken again: ``unbuilt:cell:rs_latch``.
   * - S2
     - A low side that copies the receiver's latch has no reset of its own, so LO can start high after VCC
       comes up with LI low.
     - high
     - The low side is a delay line that holds no state, and the level-up's hold keeps its output low once VCC
       has settled without VDD. From a cold start with VCC ahead of VDD or together with it, the hold is slower
       than the ramp and LO rises during it. No row binds that case.
     - The row low_side_startup_state on the startup bench reads LO only once it has settled (VCC up in 10 ns
       with VDD up, and in 10 us with VDD absent after the earlier phases, not from a cold start), met at the
       nine corners on the schematic, LO at 0.19 uV at most (doc/block.md). Open for the layout:
       ``lidar_pulse:spec:low_side_*``.
   * - S3
     - A slower ramp (0.7 V/ns) can hold both D nodes longer than t_f between the blocking and the accepting
       threshold, so both set and reset pass.
     - high
     - The blocking threshold is shallower than the accepting one at every corner and sample, and rejection
       is held from 0.3 to 5 V/ns.
     - The rows high_side_slew_slow_ramps (0.3, 0.7, 1 and 2 V/ns, both directions, HO held high and low) at every
       corner and high_side_slew_slow_ramps_mc over 30 samples at tt_27, slew_immunity and slew_immunity_mc at
       5 V/ns, all on the schematic. Open for the layout: ``unbuilt:cell:pulse_filter``.
   * - P1
     - The window's lower bound V_b / SR is put on R_L C_D, but only C_g, the part of C_D tied to GND, is dragged
       by an HS ramp. Here C_g is 14 % of C_D, so the drop of a 5 V/ns ramp is 0.31 to 0.42 V against blocking
       depths of 1.02 to 1.38 V, and meeting R_L C_g >= 0.42 ns would take R_L C_D near 3 ns against its 0.8 ns bound.
     - medium
     - The sizing applies the lower bound to R_L C_g, finds the window empty and keeps the upper bound. The
       filter rejects nothing and removing C_f fails no row. Capacitance from D to GND is not added, because it
       weakens the design.
     - The slew study (doc/lidar_pulse/slew_study.md). ``tests/test_sizing_receiver.py`` lists the unapplied bound
       as a miss. Open: ``unbuilt:faults:filter_cap_removed``.
   * - H1
     - An input stage that swallows a HI pulse shorter than T_min must wait T_min before it passes any edge,
       which adds T_min (8.1 to 14.4 ns over the corners) to both delays. At ss_125 the delay would be near
       21 ns against 15 ns.
     - medium
     - The input stage stretches instead: its hold gate passes each edge after one gate and keeps the level for
       T_min, so a HI pulse shorter than T_min gives an HO pulse about T_min long, and a set never comes alone.
     - The high_side bench at every corner (rows high_side_delay_on, high_side_delay_off and
       high_side_short_pulse_state on the schematic). The datasheet must state the stretch:
       ``unbuilt:view:datasheet``.
   * - H2
     - At low supply (VDD 1.62 V) and ss_125 the hold line gives T_min of about 17.6 ns, past the 15.5 ns that
       the high_side bench's short pulses, 31 ns apart, leave room for. One short pulse falls inside the last
       one's hold and is dropped, the last is held back, and HO is still falling at the read (1.64 V at HS = 0
       and 0.76 V at HS = 5 V against 0.5 V). HO ends equal to HI.
     - medium
     - The logic and receiver facts are measured at the low supply too, and the pulse and hold lines are sized
       over every corner at both supplies. The corner ss_125_low_supply (ss, 125 C, high passives, VDD 1.62 V,
       VCC and HB - HS 4.5 V) is in the specification's run, where T_min is 19.4 ns. The bench was retimed for
       held widths of up to 20 ns (H5).
     - Every row at ss_125_low_supply in ``signoff run signoff/lidar_pulse.toml`` (high_side_short_pulse_state
       under 1 uV there). ``tests/test_sizing_pulse.py`` sizes at both supplies.
   * - H3
     - With the hold gate bypassed, the short pulses give SET and RST as wide as HI itself. On the schematic,
       with no mismatch, the filter drops both or takes both, and the reset comes last, so no row fails at
       tt_27, ss_125 or ff_m40.
     - medium
     - None needed now. With the lines sized at both supplies (18 pulse stages) and the retimed bench, the bypass
       leaves HO at 5.0 V after a short pulse at ff_m40, so high_side_short_pulse_state fails under it. tt_27 and
       ss_125 still end low, so the block's short-pulse rows under mismatch must still be checked against it.
     - ``tests/test_high_side_bench.py`` (the short-pulse row catches the bypass, no longer a listed miss). Open:
       ``lidar_pulse:spec:ho_short_pulse_state``.
   * - H4
     - At ss, -40 C, high passives and the low supply, a crossing outside the specification's corners, the hd line
       is about 2.6 times slower than at ff_125, where the lines are sized for Tp of twice the stage times. Tp is
       17.6 ns and T_min passes 22 ns, so the 20 ns pulse is stretched (pulse error 3.31 ns against 3 ns) and a
       1 ns pulse after it is swallowed.
     - medium
     - None yet. Lines of inv_1 into a res_high_po and a MIM capacitor (5 to 100 kOhm) and inv_1 into MOS
       capacitors were run at the 16 points of the sizing, one six-stage chain each, from scratch decks outside the
       project that were not kept. Their spread stayed at 1.7 to 2.2, because the paired passive corners alone
       spread an RC by about 1.65, and none gave a T_min under 17 ns. A delay element that tracks the receiver's
       own RC and stages, or a pulse that the receiver ends, is left for later.
     - ``make crossings CONFIG=lidar_pulse`` (doc/lidar_pulse/crossings.md), and the whole block's switching bench
       at the same crossings (doc/lidar_pulse/block_crossings.md), which misses there alone: pulse errors of 3.32
       ns on HO and 3.05 ns on LO, and HO - HS still 0.76 V at the end read. Open: ``unbuilt:study:crossings``.
   * - H5
     - With the sizing at the low supply, T_min reaches 19.4 ns at ss_125_low_supply. The sizing's bound of 17 ns on
       T_min, the 20 ns pulse less the 3 ns error, then stops the build, although a held width up to the pulse
       itself stretches nothing. The high_side bench left 31 ns between short pulses (room for held widths of
       15.5 ns) and its first rise came 17 ns after the first fall. On that timeline the current cells at
       ss_125_low_supply, HS = 0, swallow the 1 ns and 3 ns pulses while high_side_short_pulse_state still passes
       (0.019 V), and high_side_delay_on reads 9.26 ns against 6.54 ns predicted (run of the review).
     - medium
     - T_min's bound is the 20 ns test pulse and half a period, while Tp plus the recovery keeps the 17 ns. The
       high-side drive puts every edge at least 20 ns after the one before and the short pulses 40 ns apart, in a
       296 ns run (5.1 s of one core at ss_125_low_supply). The locked switching bench can't leave the same room
       within the plan's 250 ns: with short pulses two held widths apart it needs about 10 T_min + 80 ns, 274 ns at
       19.4 ns, and only T_min up to about 17 ns fits. The switching bench keeps the plan's 250 ns: its short
       pulses come 28 ns apart, a pulse inside a hold is swallowed as the input stage is meant to do, and HO and
       LO are read once, 25 ns after the last pulse. The reads before each next pulse stay in the high side's
       own row high_side_short_pulse_state on the high_side bench.
     - ``tests/test_sizing_pulse.py`` (each bound just under and just past). ``tests/test_high_side_bench.py``.
       The high-side rows at ss_125_low_supply. The block's ho_short_pulse_state and lo_short_pulse_state on
       the schematic (0.017 V and 0.008 V at worst). Open until the layout: ``lidar_pulse:spec:ho_short_pulse_state``,
       whose reason names the single read.
   * - M2
     - Behind the edge gates, t_LS at HS = 5 V was predicted 17 to 21 % short (ff_125, ff_m40, tt_27 and ss_125 at
       the low supply; 0.101 against 0.123 ns at ff_m40), and 10 % short at HS = 0. Since the hold MIM on the
       accepting NOR's inner node (V1) OK rises faster, and the shortfall is 6.5 to 17.6 % (11.8 % at ff_m40,
       17.6 % at tt_27). The logic facts time SET's edge
       with the pair's drain held at a DC source, so they miss the load of D's fall through the pair's gate-drain
       capacitance: in the high side at ff_125, HS = 5 V, SET's edge is 146 ps against the fact's 110 ps, with a
       long tail. On the receiver bench's ideal ramp the same model is within 6.1 %.
     - medium
     - Not mended. Tp takes t_LS at HS = 0, so the shortfall is 0.04 to 0.06 ns of 3 to 5 ns of stage time, and
       the high side's delays are predicted within 4.3 %. The edge facts should be measured with the pair's drain on
       its load and D's capacitance, at both drain biases.
     - ``tests/test_sizing_pulse.py``: a probe of t_LS inside the high side at HS = 5 V, within 15 % at ff_m40 and
       listed as a miss at tt_27.
   * - M3
     - Two wiring figures stand for the same floating nets: the stage times that Tp covers take 5 fF on each net
       ([pulse] wiring), the level shifter's window, the recovery and the blanking take D's own 2 fF (wire_c). With
       5 fF on D, R_L C_D is 0.820 ns at ss_125 against the window's top of 0.798 ns, though the HS share that the
       top protects still holds (0.48 ns against 1 ns). The hd lines carry no wiring in the sizing, and at
       ss_125_low_supply T_min is 19.4 ns under its 20 ns bound, a room of about 2 to 2.6 fF on each line node at
       0.29 ns per fF per node.
     - low
     - None yet. The 5 fF is room for the layout's wiring and for the stage models, which run up to 8 % short on
       t_f; D's own 2 fF is the figure the level shifter's layout is to be held to. The lines' wiring goes into the
       sizing once the input stage and pulse generator are laid out.
     - Open: ``unbuilt:cell:level_shifter``, ``unbuilt:cell:pulse_generator``, whose reasons name the figures.
   * - M1
     - The pair's facts were measured at W = 10 um and taken per um for the 4 um pair, which carries about 6 % more
       per um (98.5 against 93.9 uA/um at tt_27, VGS 1.8 V, VDS 5 V, L = 0.6 um), so t_LS at HS = 0 came out up to
       13 % long.
     - low
     - The pair is measured at its own width, and its gate sweep too.
     - ``tests/test_receiver_facts.py`` (the deck names the pair's width). The receiver's prediction report.
   * - D1
     - At HS = 5 V the pair stays saturated and I R_L passes vboot (6.1 V at tt_27, 8.2 V at ff_m40). D falls to
       0.64 V below HS at tt_27 and 0.86 V below HS at ff_m40, HB - D reaches 5.64 and 5.86 V across the gates of
       the filter's pfets (rated 5.5 V), the load sees the same against its 5.0 V, and the clamp to HS conducts
       into the floating p-well on every pulse. The pair alone can't hold both ends of the swing.
     - high
     - A follower nfet from HB on each D node, its gate on REF, two diode drops over HS, holds D above HS during a
       pulse, and the pair is widened to 4 um so the weakest corner still swings dV_min at the low supply. The
       sizing checks dV_min <= HB - D <= vboot - 0.3 V at every corner, both supplies and both HS values, with
       REF drooped by the follower's gate charge, and stops when either bound is missed. HB - D now runs from
       3.97 to 4.63 V at 5 V and from 3.14 to 4.07 V at 4.5 V, and D stays at least 0.37 V above HS.
     - The device-voltage check (``make check-voltages-lidar_pulse`` in ``make test``): its first case in
       ``tests/test_device_voltages.py`` is the set pulse at HS = 5 V at ff_m40 on the receiver before the
       limiter, which fails on the filter's pfets at 5.85 V. The swing study (doc/lidar_pulse/swing_study.md).
       ``tests/test_sizing_receiver.py`` holds the bounds. The check's remaining excesses, none of them on the
       level shifter, stand on ``unbuilt:cell:pulse_filter`` and ``unbuilt:cell:pulse_generator``.
   * - D2
     - The C_g budget of half the C_g at which a 5 V/ns ramp first toggles HO bounds nothing. With up to 160 fF
       added on both D nodes, with and without C_f, no run toggles HO, because the threshold ordering rejects any
       common-mode drop. Without C_f, HO toggles only when one node carries about 80 fF more than the other.
     - medium
     - The layout's C_g budget is set by blanking (a drop that reaches the blocking depth starts near 14 fF in
       total at ff_125) and by the C_D that the low-side copy must equal. C_f's worth is the imbalance it
       tolerates. The fault filter_cap_removed stays a listed miss with these runs as its analysis.
     - The stress study (doc/lidar_pulse/slew_study.md, ``python -m predriver.slew_study lidar_pulse``, outside
       CI): blanking onset 21.1 to 33.6 fF added on both nodes over the corners and supplies, no toggle with
       400 fF on both, first toggle with 182 fF on one node with C_f and 68 fF without it. The budget it bounds is
       the sizing's ``ground_budget_f`` in build/NAME/sizing.json (11.5 fF on both nodes, 32.1 fF on one, doc/receiver.md),
       held by ``tests/test_sizing_receiver.py`` against the study's onset. The extraction is held to it once the
       level shifter is laid out: ``unbuilt:cell:level_shifter``, ``unbuilt:faults:filter_cap_removed``.
   * - D3
     - HI to HO delay_off is predicted 25.2 % short at ss_125_low on the schematic, and the buffer slowed 8 to
       13 % on extraction, so the locked predicted_delay row would pass 30 %. t_latch is predicted 0.150 against
       0.745 ns and t_LS at HS = 5 V 64 to 70 % short.
     - medium
     - Stage models of what the stage bench measures (predriver/sizing/receiver.py): t_LS integrates D and the
       accepting NOR's output with the pair's gate on SET's ramp, t_f counts the latch input, R_f's body and the
       NOR's pull-up, t_latch integrates QB and Q with the gates' DC current tables, and the HO buffer takes Q's
       edge. The reset path is modelled and measured on its own. Tp is sized with 5 fF of wiring on every
       floating net. Worst errors on the schematic at every corner and both supplies, before and after: t_LS
       76.4 to 6.1 %, t_f 20.5 to 7.9 %, t_latch 79.8 to 5.7 % (reset 5.2 %), receiver delays 24.4 to 2.8 %,
       high-side delays 22.6 to 4.3 %.
     - The prediction reports (doc/lidar_pulse/receiver_predictions.md, high_side_predictions.md, ``make
       predict-lidar_pulse``), ``tests/test_stage_models.py``, ``tests/test_predictions.py``. Wiring per net from
       the layout is not in the model yet. Open: ``lidar_pulse:spec:predicted_delay``,
       ``lidar_pulse:spec:predicted_edges``.
   * - D4
     - HO's delay differs by 1.18 ns (on) and 1.26 ns (off) between HS = 0 and 5 V at ss_125_low at low supply,
       past the 1 ns share, and the model's share undercounts the simulated difference by 30 to 45 %. A low-side
       line matched at HS = 0 would carry the whole difference at HS = 5 V.
     - medium
     - The share is taken from the simulated HO delays at both HS values at every corner and crossing, and the
       LO line is centred between them. The swing limiter narrows the term at its source, because D now stops at
       the same depth at both HS values: the receiver's largest difference between HS = 0 and vboot fell from
       1.10 (on) and 1.17 ns (off) to 0.53 and 0.55 ns, at ss_125_low at low supply.
     - The swing study (doc/lidar_pulse/swing_study.md) gives the receiver's delays at both HS values, both
       supplies and every corner. The matching study (``make matching CONFIG=lidar_pulse``,
       doc/lidar_pulse/matching_study.md) gives each term of the skew at every corner, supply, HS and edge. The
       rows delay_mismatch (worst 0.54 ns at ss_125_low, HS = 5 V, nine corners) and delay_mismatch_mc (worst
       0.27 ns over 30 samples at tt_27) hold it on the schematic (``signoff sim signoff/lidar_pulse.toml
       switching --schematic``), and ``make mc`` over 300 samples (doc/lidar_pulse/monte_carlo.md). Open until
       the block is laid out: ``lidar_pulse:spec:delay_mismatch``, ``lidar_pulse:spec:delay_mismatch_mc``.
   * - B1
     - With VDD, VCC and HB - HS applied at t = 0, the operating point of the hold gate's maj3_1 loop and of the
       latch can be metastable. At ss_125_low_supply, mismatch sample 16 of the switching bench, and in the
       sizing's block run at ss_125 at the low supply, a set or a missing reset came before the first edge.
     - medium
     - The switching bench and the block run raise every supply from 0 in 1 ns with both inputs low. From VDD
       = 0 the hold gate starts low, and the under-voltage detector resets the latch. A real power-up is the
       startup bench's case.
     - benches/switching.sp, predriver/facts/block.py. Open: ``lidar_pulse:spec:startup_state``,
       ``unbuilt:row:lo_startup_state``.
   * - B2
     - The level-up from VDD to VCC has no counterpart on the high side. It takes 0.34 to 0.63 ns on the rising
       edge and 0.13 to 0.24 ns on the falling one in the sizing's block run, 11 to 21 % of the 3 ns limit, and
       its model runs 0.14 to 0.26 ns short.
     - low
     - The pull-ups are the least width and lose to the pull-downs by a factor of 3, so the term is as small as
       contention allows. The line is centred on the simulated block, not on the model, so the model's error does
       not reach the skew.
     - doc/lidar_pulse/matching_study.md (predicted and simulated level-up at every point).
       ``tests/test_sizing_low_side.py``.
   * - B3
     - One trim of R_f's copy can't centre both edges. After the trim LO is up to 0.35 ns late on a rising edge
       and 0.30 ns early on a falling one, because the filter's copy discharges through the accepting gate's
       nfet on the falling edge and the latch's copy passes two gates where a reset passes one.
     - low
     - None. The trim minimizes the larger error over both edges, and the worst skew is 0.54 ns of 3 ns. A
       second knob, the width of the driver's pfet, which acts on the falling edge alone, was tried in the
       sizing and removed. Its reach is small, because R_L's copy and not the driver sets DL's time constant.
     - The rows delay_mismatch and delay_mismatch_mc on the schematic. doc/low_side.md, section Sizing.
   * - B4
     - A planted fault that stops HO from switching (ls_narrowed, pulse_covers_t_ls_only) also stops the
       sizing's block run from finding an edge. A sizing that stops there leaves the fault's build broken, and a
       crash is no catch.
     - medium
     - The block run counts missing crossings. A run with one is left out of the centring with a printed note,
       and the netlist is still written, so sign-off judges the block.
     - The faults ls_narrowed (``spec:ho_delay_on/schematic``) and pulse_covers_t_ls_only
       (``spec:ho_pulse/schematic``). ``tests/test_block_facts.py``.
   * - B5
     - The LO prediction runs 5 to 11 % short of the switching bench (the level-up and the line's copy), against
       2 to 3 % on HO.
     - low
     - None needed for the 30 % rows. The level-up's model counts no overlap of the two node swings and no
       gate drive ramp. The latch copy takes the set's model on both edges, although on the falling edge QBL
       rises through the NOR2's series pfets and QL falls through the NOR3's nfet, and the line's model leaves
       out the driver's output resistance.
     - The predict bench on the schematic at the nine corners (``signoff run`` in .ci/run), worst 10.9 % on the
       delays (ss_125_low) and 4.3 % on the edges (ff_m40). ``tests/test_predict_bench.py``. Open until the layout:
       ``lidar_pulse:spec:predicted_delay``, ``lidar_pulse:spec:predicted_edges``.
   * - B6
     - The device-voltage check does not run the switching bench. Run once with it outside CI, it finds the
       inner nodes of the 20 um long series stacks (the absent-VDD detector's and the latch's pfet loads, the
       limiter's bias, the latch's nfet sink) at -42 V and up to 47 V at tt_125 while the supplies rise from 0 in
       1 ns, with gear integration and 10 ps steps alike and still -19 V with a 10 ns ramp. It also finds the
       level-up's nodes below GND where the input edges couple through the pull-downs' gate-drain capacitance:
       MUN1's drain junction forward by up to 0.69 V (ss_m40, HS = 5 V) against 0.3 V, and MUP2's gate at
       5.69 V against 5.5 V.
     - medium
     - No 5 V circuit can drive a node to -42 V. Two 0.42/20 um pfet_g5v0d10v5 in series with their gates at GND
       reach -42 V alone under the same ramp (tests/cases/model/long_pfet_ramp.sp, tt at 125 C), -12.7 V at
       L = 8 um, -0.65 V at L = 4 um and none at 2 um: the quasi-static charge model of a long channel asks its
       inner node for the whole channel's charge at once. Every 20 um device of the stacks is now five 0.42/4 um
       devices in series, which carry the same DC current within 2 % at five corners, and a 40-device nfet sink
       and a 15-device pfet stack stay within 0 and 4.67 V under a 1 ns ramp. The level-up's undershoot is real
       and needs a clamp or a slower edge at its gates. It is not mended, because either moves the line's
       centring.
     - The device-voltage check now runs the switching, slew, idle and startup benches at every corner
       (doc/lidar_pulse/device_voltages.md). No node of the 4 um stacks passes a gate, drain-source or reverse
       rating (largest gate-drain 5.005 V). Open: ``unbuilt:cell:low_side_path`` with MUN1's drain junction
       forward at 0.685 V, MUP2's gate at 5.685 V (switching, ss_m40, HS = 5 V) and the low side's other
       entries; ``unbuilt:cell:top_block`` with the forward bias at the startup bench's power-down (B9).
   * - B7
     - A HI edge 1 ns after the supplies come up reaches SET 6.6 ns late at ss_125: the front end gives a reset
       pulse of its own as the supplies rise (RST from 4.0 to 8.7 ns) and holds its level, so a first slew bench
       with its first edge at 2 ns read the late HO as a false toggle.
     - low
     - The slew benches start their first HI edge 20 ns after the supplies, past the longest held width. The idle
       bench's first edge comes at 10 ns, and the startup bench's late set 2 ns after a 10 ns ramp of HB - HS
       with VDD already up; both pass at every corner.
     - The slew, slew_in_pulse and slew_slow benches (SET 0.47 ns after the edge at 20 ns at ss_125_low_supply). The
       idle bench (idle_current) and the startup bench (ho_late_set_v equal to vboot at the nine corners,
       doc/block.md).
       Open: ``lidar_pulse:spec:startup_state``.
   * - B8
     - The swing limiter's reference and the long stacks settle for about 150 ns after power-up and after each
       pulse, longer than the idle bench's 60 ns, so a read taken 21 ns after an edge holds their tail. An
       earlier timeline read the low state 19 ns after the reset edge at ss_125_low_supply and took in the end of
       the reset pulse (12.7 uA against 3.1 uA settled).
     - low
     - Each state is read over its last 4 ns, 21 ns after its edge, and the idle study sets the bench's figure
       beside a 2.5 us hold of each state. The bench reads 3.2 to 7.5 uA above the settled current and never
       below, so its figure bounds the static current.
     - ``python -m predriver.idle_study lidar_pulse`` (doc/lidar_pulse/idle_study.md). ``tests/test_power_benches.py``.
   * - B9
     - The startup bench powers the block down between its ramps. With HB - HS and VCC falling 5 V in 10 ns,
       nodes that sit near the falling rail discharge through their junctions: forward bias up to 1.10 V on the
       detector's diode pfet (tt_m40) and 1.05 V on the inner nodes of the 4 um stacks, against the project's
       0.3 V. A 1 us fall leaves the stacks' nodes at 0.69 V, and 0.5 um devices at 0.24 V.
     - low
     - None. The charge is that of the nodes themselves, and the block is not operating while its supply falls.
       The excesses stand on the open list for the startup bench alone, so a forward bias in another bench is
       still judged.
     - The device-voltage check. Open: ``unbuilt:cell:top_block`` with its entries ``in startup``.
   * - B10
     - The latch starts reset without its detector, so the startup bench passes with the detector tied off or a
       sink device opened. A brownout shows the detector's work: with HO set and HI high, HB - HS dipped to 0.6 V
       for 2 us leaves HO set at the five 125 C corners, and a dip to 1.0 V at the three ss corners at 125 C,
       because below 1.0 to 1.2 V the detector's output stage can't drive UV high while the latch keeps its state.
     - high
     - None yet. The own rows high_side_brownout_reset (dip to 1.5 V, met at the nine corners, and failed by the
       detector's faults) and high_side_deep_brownout_reset (dips to 0.6 and 1.0 V, missed) hold the case. A
       mend needs a reset that holds its output at a lower supply than the latch keeps its state.
     - benches/brownout.sp, doc/receiver.md (Brownout). Open: ``lidar_pulse:spec:high_side_*``.
   * - V1
     - The inner node of each accepting NOR's pfet stack floats while both pfets are off. At every pulse of the
       other side its blocking output rises by 5 V and kicks that node above HB through the off pfet's overlap,
       until the node's p+ junction conducts into the n-well: up to 0.60 V (receiver_slew at ff_m40), 0.58 V
       (receiver, tt_m40, HS = 5 V) and 0.60 V (high_side, tt_m40, HS = 5 V) against the project's 0.3 V.
     - medium
     - A MIM from each inner node to HB (XCHS, XCHR, 6.1 um square) takes the upper pfet's charge, sized from
       half its gate charge over vboot against the 0.3 V limit at every corner and supply. The largest forward
       bias of the filter's pfets is now 0.17 to 0.20 V over the eight corners, against 0.47 to 0.60 V before. Reordering the stack was simulated and rejected: the
       inner node then pulls the other side's weak blocking output 0.92 V below HS at the end of every accepted
       pulse. doc/receiver.md weighs the alternatives.
     - The device-voltage check (no open entry for the filter). ``tests/test_sizing_receiver.py`` (the hold
       capacitor's equations and bounds), ``tests/test_netlist.py`` (the hold MIM in the cell).
   * - V2
     - C_f is a cap_mim_m3_1, rated 5.0 V, between the latch input and HS, so it sits at its rating whenever the
       latch input is high at vboot = 5 V. The receiver bench's release of its start-up reset lifts it to
       5.003 V.
     - low
     - C_f is two 7.1 um square MIMs in series (52.6 fF at tt_27, against 53.0 fF of one 5 um square), so each
       holds half of the swing, at most 2.50 V. The low side's copy is drawn the same way. The sizing stops if
       either capacitor would see more than 80 % of its rating. The middle node has no DC path, so every bench
       with the filter now starts from ngspice's transient operating point (signoff notes it); a bias for the
       node, or a capacitor type rated with margin, would remove the note and is not built.
     - The device-voltage check (no open entry for C_f or its copy). ``tests/test_sizing_receiver.py``
       (filter_capacitance, the rating bound), ``tests/test_netlist.py`` (the series MIMs).
   * - V3
     - The kit's netlists of maj3_1 (input stage) and and2b_1 (edge gates) give their devices no diffusion
       areas, so on the schematic no junction holds their inner nodes. Those nodes swing past the rails when
       the cells switch, up to 2.22 V drain-source, 2.06 V gate-source and 0.42 V forward bias against the
       1.8 V devices' 1.95, 1.95 and 0.3 V. SET and RST themselves swing 0.15 V past the rails, kicked by the
       level-shift pair's gate-drain capacitance.
     - medium
     - None on the schematic. The laid-out cells, instanced from the kit's GDS and extracted with their
       junctions, must be judged before these figures count.
     - The device-voltage check. Open: ``unbuilt:cell:pulse_generator`` with its entries for the cells under
       XIN and XPG.
   * - L1
     - The limiter as first proposed was sized on the settled load line, but D's lowest point comes about 0.5 ns
       into a pulse at HS = vboot, when the pair starts at Vds = 10 V and REF droops (0.41 V with a 5 um square
       C_REF). At ff_125 the settled D - HS was 0.393 V and the transient minimum 0.196 V, 0.163 V over 30
       mismatch samples and 0.174 V under a 5 V/ns ramp. The least follower that passed the settled check
       (6 um) dipped to 0.109 V.
     - medium
     - The sizing holds the upper bound on the swing with REF drooped by the follower's gate charge over C_REF,
       which predicts the simulated minimum within 0.02 V, and the clamp margin is 0.3 V instead of 0.2 V to
       leave room for mismatch and ramps. The sized follower is 8 um with a 10 um square C_REF, and D stays at
       least 0.37 V above HS.
     - The swing study (doc/lidar_pulse/swing_study.md), with signoff's 30 mismatch samples of the receiver bench
       on the committed sizes: D - HS at least 0.352 V at ff_125, HS = 5 V, and HB - D at least 3.039 V, 1.54
       times the accepting depth, at ss_125_low at the low supply. ``tests/test_sizing_receiver.py`` (the
       follower is the least that meets the drooped bound). Not repeated on the committed sizes: the ramp during
       a pulse.
   * - L2
     - The proposal said the limiter's bias is about 1 uA. The prototype drew 2.3 to 5.8 uA more from HB, taking
       HB's idle current at ff_m40, HS = 5 V from 4.44 to 10.24 uA, half of the 20 uA row before VCC counts.
     - low
     - The bias is three 0.42/20 um pfets in series (now fifteen 0.42/4 um, B6) and the diodes are 2 um wide, so
       the bias is 0.8 to 1.9 uA. HB's idle current with HO low at HS = 5 V was then 2.9 to 6.4 uA over the eight
       corners.
     - The idle study (doc/lidar_pulse/idle_study.md): the whole block's settled current is 3.1 to 8.2 uA, HB's
       part 2.3 to 6.3 uA. The row idle_current on the idle bench, at most 11.6 uA at the nine corners on the
       schematic. Open for the layout: ``lidar_pulse:spec:idle_current``.
   * - L3
     - The proposal said the pair's body current falls at HS = 5 V. It rises: the pair's drain during a pulse sits
       at 5.1 to 5.8 V, where the clamp used to pull it to 3.7 to 5.2 V, and the peak body current rose from
       0.45 to 0.62 mA to 0.93 to 1.08 mA.
     - low
     - The claim is corrected in doc/receiver.md. The body current flows only during a pulse and counts in no
       idle figure. Sizing the pair's length against it is left for the layout, where the pair's drain wiring is
       known.
     - doc/receiver.md, section Swing control.
   * - L4
     - A set 2 ns after a 10 ns HB - HS ramp comes before REF has settled: D fell 0.29 V below HS and HB - D
       reached 5.25 V (ss_m40, res and cap high, 4.5 V). With the bias cut to about 1.5 uA (L2) and C_REF to HS
       the same case gave 0.69 V below HS and 5.69 V (ff_m40, HS = 5 V), past the 5.5 V gate rating.
     - medium
     - C_REF goes from REF to HB, so REF starts near HB at power-up and the diodes pull it down at once. The same
       case then keeps D at HS or above and HB - D under 4.38 V at every corner and supply.
     - A run of the receiver with the ramp and the late set at every corner and supply (outside CI). The startup
       bench holds the case on the whole block, at the nominal supply: the set is taken at the nine corners, and
       the device-voltage check runs it at the eight corners of the configuration. Its largest forward figures in
       the level shifter there come from the power-down before the case (B9), so they do not show the case
       alone. Open: ``unbuilt:cell:rs_latch``, ``unbuilt:cell:top_block``.
   * - L5
     - No bench put a set close behind a reset. With the reset side's load at a quarter width (a survivor of a
       random fault draw) D_rst recovers in up to 7.3 ns, and a set that follows its reset by T_min less Tp
       (2.1 to 4.4 ns) is lost at ff_125, so HO stays low with HI high, while every row passed.
     - medium
     - The own bench benches/short_low.sp holds HI high with low pulses of 1 to 5 ns, and the row
       high_side_short_low_pulse_state holds HO high after each. It fails under the fault at ff_125 (5 V) and is
       met by the design (2 uV at most). Two other survivors (a bias pfet tied gate to drain, a follower's gate
       opened) meet every row on the schematic and wait for LVS (doc/receiver.md, Faults of the draw).
     - ``tests/test_high_side_bench.py`` (the row catches the fault at ff_125). Open:
       ``unbuilt:draw:limiter_bias_diode``, ``unbuilt:draw:follower_gate_open``.
