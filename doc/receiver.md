# Floating receiver

The receiver turns the set and reset pulses of the pulse generator into HO. Two nfet_g5v0d10v5 pull the nodes
D_set and D_rst down from HB through res_high_po loads. In the deep n-well, a pulse filter accepts a set only
while D_set is deep and D_rst is still near HB (and the reverse for a reset), delays it through R_f into C_f,
and passes it to an RS latch of own 5 V NOR gates. The latch drives the HO buffer (doc/ho_buffer.md). An
under-voltage detector on HB - HS holds the latch reset until the floating supply is up. Each configuration
has its own cells in cells/NAME/.

| cell | ports | contents |
|---|---|---|
| level_shifter_NAME | SET RST DS DR HB GND | pair MS, MR (sources and bodies at GND), loads XRS, XRR from HB (bodies at GND) |
| pulse_filter_NAME | DS DR S R HB HS | clamps, blocking inverters, accepting NORs, R_f and C_f for each side |
| rs_latch_NAME | S R Q HB HS | NOR2 (S, Q to QB), NOR3 (R, UV, QB to Q), under-voltage detector |
| receiver_NAME | SET RST HO HB HS GND | the three cells above and ho_buffer_NAME on Q |

SET and RST are 1.8 V pulses referred to GND. Every other net of the filter and latch swings between HS and HB.

## Operation

At rest both D nodes sit at HB, so the level shifter draws only leakage. A pulse on SET pulls D_set down by the
pair's current times R_L. Each D node feeds two gates with different thresholds, both given as depth below HB:

| gate | devices | threshold below HB (tt_27) | role |
|---|---|---|---|
| blocking inverter | nfet 0.42/5 um, pfet 4/0.5 um | 1.23 V (1.02 to 1.38 V over corners) | its output blocks the other side's NOR |
| accepting NOR2 | nfets 1/0.5 um, pfets 6/0.5 um in series | 2.21 V (2.14 to 2.34 V) | passes the set while the other side is not blocking |

The blocking threshold is shallower than the accepting one at every corner, so a drop of both D nodes together
blocks both sides before either can accept. The NOR output charges C_f through R_f, and the latch input
crosses its threshold t_f later, so a differential glitch shorter than t_f can't reach the latch.

The clamps are off 5 V devices whose drain junctions hold the D nodes near the floating rails. An nfet in the
p-well at HS (gate and source at HS) conducts when D falls more than a junction drop below HS, and a pfet in
the n-well at HB conducts when D rises above HB. The kit's diode sky130_fd_pr__diode_pd2nw_05v5 was tried first
and left out because ngspice could not find a transient operating point with it at zero bias (timestep too
small at the first point).

The under-voltage detector sets a node G one diode-connected pfet below HB against eight series nfets
(0.42/20 um each) gated by HB. G drives a sensing nfet against three series pfets (0.42/20 um) and, once UV is
low, a second sensing nfet in parallel, which gives hysteresis. Two inverters give UV, which is an input of the
NOR3 that drives Q, so UV holds Q low. While it was sized, the detector alone was ramped from 0 to 6 V and back
in 20 us at tt_27, ss and ff at -40 and 125 C, sf_27 and fs_27. It released at 1.6 to 2.9 V of HB - HS, with
0.2 to 0.3 V of hysteresis at the cold and typical corners (at 125 C the measured hysteresis was not clean). An
operating point of the committed rs_latch cell at 5 V with S and R low drew 4.4 uA at ff_m40 and 2.9 uA at
tt_27. These runs are not repeated by any bench or test, and the startup bench is not built yet.

## Sizing

The functions are in predriver/sizing/level_shift.py, filter.py and latch.py, and the device facts in
predriver/receiver_facts.py. The facts are measured once per corner, with the corner's res and cap sections
swapped into the kit's process section: the pair's drain current per um at 1.8 V gate drive for lengths from
0.5 to 2 um and Vds from 0 to 10.5 V (body current included), res_high_po resistance per um and of its heads,
its body capacitance per um, cap_mim_m3_1 capacitance per area and perimeter, and the three gate thresholds.

    V_sw = max over corners of the accepting depth
    dV_min = swing_margin * V_sw                                   (1.4, so 3.13 V)
    C_D = C_g + clamps + blocking and accepting gate inputs
    C_g = W_pair * cd_n + l_R * c_res + wire_c                      (tied to GND)
    R_L C_D <= hs_share / ln(dV_min / (dV_min - V_sw))              (1 ns, so 0.80 ns)
    R_L C_g >= window_margin * V_b / SR                             (1.5, 5 V/ns, so 0.42 ns)

R_L is the longest load that keeps R_L C_D under its bound at every corner, which is the least switching
energy the delay budget allows. The pair is 2.1 um wide (five times the least width), and its length is the
longest of the measured lengths that still settles a swing of dV_min at every corner on the load line of
I_pair(Vds) against R_L at HS = 0 V. t_LS is the time for D to fall to the accepting depth, from an Euler
integration of C_D dD/dt = (HB - D) / R_L - W I_pair(D) at HS = 0 and 5 V.

    t_f = R_f C_f ln(vboot / v_latch) >= filter_margin * vboot / SR (1.5 ns at every corner)

C_f is a 5 um square MIM capacitor, and R_f is the shortest res_high_po that meets t_f at every corner.
The latch delay is predicted as two gate step responses from the buffer's device facts.

| quantity | lidar_pulse |
|---|---|
| pair W / L | 2.1 / 0.5 um |
| R_L | res_high_po 0.35 x 22 um (23 kOhm at tt_27) |
| R_f, C_f | res_high_po 0.35 x 58 um (59 kOhm), MIM 5 x 5 um (53 fF) at tt_27 |
| R_L C_D, R_L C_g at tt_27 | 0.64 ns, 0.09 ns |
| settled swing at HS = 0 V | 3.40 V (ss_125_low) to 4.67 V (ff_m40) |

The sizing narrows the pair no further than 1.89 um before it can no longer swing dV_min at ss_125_low
(tests/test_sizing_receiver.py finds the bound by bisection on the committed facts).

### The R_L C window

The plan puts the lower bound of the window on R_L C_D. Only C_g, the part of C_D tied to GND, is dragged by
an HS ramp: the clamps and the filter's gates sit in the deep n-well and move with HS. The common-mode drop of
a ramp is therefore SR R_L C_g (1 - exp(-t_ramp / R_L C_D)), which is 0.31 to 0.42 V at 5 V/ns here, against
blocking depths of 1.02 to 1.38 V. Meeting R_L C_g >= 0.42 ns would take R_L C_D near 3 ns, four times the
bound that the mismatch budget sets, so the window is empty and the sizing keeps the upper bound. The filter
then rejects nothing at any ramp rate, and removing C_f changes no figure. The slew study
(doc/lidar_pulse/slew_study.md, `python -m predriver.slew_study lidar_pulse`) ran the slew bench at every
corner at 5 and 1 V/ns with and without the filter capacitors, and no run toggled HO. The fault
filter_cap_removed is therefore not written, and signoff/pending carries it. Adding capacitance from D to GND
would make the filter carry the row, but it weakens the design, so it is not done.

## Benches and rows

benches/receiver.sp drives a set pulse at 10 ns and a reset pulse half a period later, each 8 ns wide with
0.2 ns edges, and holds RST high through the operating point, because the latch has no power-up reset in a
bench that starts with HB - HS applied. It prints delay_on_ns, delay_off_ns, rise_ns and fall_ns, and the
stage times t_accept_ns, t_filter_ns and t_latch_ns. benches/receiver_slew.sp ramps HS at {slew} V/ns with HO
held high and held low, and starts a rising ramp 0.5 ns into a set pulse and a falling ramp 0.5 ns into a
reset pulse. It prints false_toggles and ho_glitch_v. Every measure prints a failing figure when its edge never
comes.

| row | figure | limit | worst on the schematic (signoff run) |
|---|---|---|---|
| receiver_delay_on | receiver.delay_on_ns | 8 ns | 6.57 ns at ss_125, HS = 0 V |
| receiver_delay_off | receiver.delay_off_ns | 8 ns | 7.26 ns at ss_125, HS = 0 V |
| receiver_rise | receiver.rise_ns | 4 ns | 2.60 ns at ss_125 |
| receiver_fall | receiver.fall_ns | 4 ns | 2.66 ns at ss_125 |
| receiver_slew_immunity | receiver_slew.false_toggles | 0 | 0 at every corner |

The 8 ns delay share leaves 7 ns of the block's 15 ns for the input stage and the pulse generator. The rows run
at the eight corners (the locked seven and the project's ss_125_low) and at HS = 0 and 5 V. The receiver has no
layout yet, so signoff fails each row's main item and judges the schematic in the item ROW/schematic. The main
items stand on signoff/pending with a 'tool:' reason until the receiver is laid out.

## Predictions

doc/lidar_pulse/receiver_predictions.md sets each predicted figure beside the tool's own schematic run. The
delays come within 28 % and the edges within 5 %. t_LS at HS = 5 V and t_latch are predicted 3 to 5 times too
short: the bench's t_accept includes the accepting NOR's own delay, which the prediction leaves out, and the
latch model takes a step input where the latch sees the slow R_f C_f ramp. Both are listed as weaknesses of
the model.

## Planted fault

ls_narrowed (tests/faults/ls_narrowed.patch) makes the netlister write the pair 1 um wide. A width sweep on the
receiver bench at HS = 0 V first missed the set between 1.3 and 1.4 um at ss_125_low, and at 1 um the set is
missed at ss_125 and ss_125_low, so receiver_delay_on/schematic fails. The patch is on the netlister, not on the
sizing, because the pulse generator's sizing refuses a pair whose swing never reaches the switching depth.
