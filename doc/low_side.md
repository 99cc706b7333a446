# Low side from LI to LO

The low side turns the 1.8 V logic input LI into LO on VCC and GND. It holds no latch. It is a delay line whose
stages copy the slow parts of the high side with the same cells, devices and sizes, so that LO follows LI with
the delay that HO has behind HI, and the block's skew stays small at every corner.

| cell | ports | contents |
|---|---|---|
| low_side_NAME | LI LO VDD VCC GND | input stage, edge gate copies, level-up, copies of R_L and C_D, of the accepting gate, of R_f and C_f and of the latch gates, LO buffer |
| predriver_NAME | HI LI HO LO VDD VCC HB HS GND | high_side_NAME, low_side_NAME |

## Operation

LI passes through an input_stage_NAME equal to the high side's, so a short LI pulse is held for T_min exactly as
a short HI pulse is. Two and2b_1 cells wired as a buffer (A_N at GND) and an inverter (B at VDD) give EL and
ELB with the edge gates' delay and load. The level-up is a cross-coupled pair of g5v0d10v5 pfets on VCC over two
pull-down nfets of the level-shift pair's size, driven by EL and ELB. An nfet holds its output U low while VDD
is absent: its gate is pulled to VCC by fifteen 0.42/4 um pfets in series and to GND by an nfet whose gate is
VDD. The stack lifts that gate far more slowly than a VCC ramp. From a cold start LO therefore follows VCC up
until VDD or the hold takes over.

U drives an inverter on VCC into a res_high_po of R_L's length, whose far end DL carries copies of every device
on a D node of the level shifter, each held off (the pair's drain, the limiter's follower, both clamps and the
blocking inverter). A NOR2 equal to the accepting gate turns DL into OKL, which charges a copy of C_f through
the copy of R_f. Copies of the latch's NOR2 and NOR3, wired as two inverting stages, and a dummy inverter for
Q's load, drive an ho_buffer_NAME on VCC and GND.

| stage | high side | low side |
|---|---|---|
| front | hold gate, edge gate | hold gate, edge gate copy |
| level-up | none | cross-coupled pfets, pair-sized pull-downs |
| D node | pair current into R_L and C_D | inverter through R_L's copy into C_D's copy |
| filter | accepting NOR with its hold MIM, R_f, C_f as two MIMs in series | the same gate without the hold MIM (its upper pfet is always on), the same elements, R_f's copy trimmed |
| latch | NOR2 and NOR3 on a set, NOR3 alone on a reset | NOR2 and NOR3 on both edges |
| buffer | HO buffer on HB and HS | HO buffer on VCC and GND |

## Sizing

The functions are in predriver/sizing/low_side.py. Every copy takes the high side's size. The level-up's
pfets are 0.42 um wide and as long as needed for the pull-down to win by a factor of 3 at every corner and
supply:

    I_up,max = I_down / 3
    L_up = L * W_up * I_p(L) / I_up,max      (on a 0.1 um grid, at least the buffer's L)

with I_down the pull-down's current at the logic's gate drive and half of VCC across it, and I_p(L) the
g5v0d10v5 pfet's current per um at the buffer's length. For lidar_pulse this gives 0.7 um.

HO's delay depends on HS, and the line can't see HS (design review C3 and D4). The line is therefore centred
between HO's simulated delays at HS = 0 and HB - HS at every corner, at both supplies and for both edges:

    centre = (t_HO(HS = 0) + t_HO(HS = HB - HS)) / 2
    error(trim) = t_LO(trim_0) - S (trim - trim_0) - centre
    S = ln 2 * R_sh * C_F

The trim is taken off R_f's copy on a 0.5 um grid, up to half of R_f, and is the one whose largest error is
least. t_LO and t_HO come from the whole block simulated on the schematic (predriver/facts/block.py, a run of
94 ns at each corner, supply and HS). S is the filter's RC model, so the sizing runs the block twice, the second
time with the first pass's trim. A block run in which an edge never comes (a planted fault can do this) is left
out of the centring with a note, and the netlist is still written so that sign-off can judge it.

For lidar_pulse the R_f copy is 38.5 um of the filter's 50 um (11.5 um trimmed), from `python -m predriver size
lidar_pulse` after the accepting NOR's hold MIM and the series C_f came in (design review V1, V2). The untrimmed
line stood up to 0.95 ns from the centre, and after the trim the model predicts at most 0.33 ns. On the switching
bench at the nine corners (`signoff sim signoff/lidar_pulse.toml switching --schematic`) HO - LO runs from -0.53
to 0.01 ns on rising edges and from -0.14 to 0.51 ns on falling ones. One trim can't centre both edges, because the filter's copy is pulled down by the accepting
gate's nfet on the falling edge and the latch's copy passes two gates there where a reset passes one.

## Prediction

The sizing predicts LI to LO term by term at each corner and supply:

    t_up,on = C_UB (VCC / 2) / (I_down - I_up) + C_U (VCC / 2) / I_up
    t_up,off = C_U (VCC / 2) / (I_down - I_up)
    t_line,on = R_L C_D ln(VCC / (VCC - V_acc))
    t_line,off = R_L C_D ln(VCC / V_acc)
    t_f,on = ln 2 (R_f' + R_up) C_F,    t_f,off = ln 2 R_f' C_F

with V_acc the depth at which the accepting gate switches and R_f' the trimmed copy. The front end and the
buffer take the high side's predictions, and the latch copy takes the set's model on both edges. The predict
bench (predriver/predict_bench.py, `make predict-bench-NAME`) runs the switching bench on signoff's netlist at
each corner and both HS values and compares these with HO's and LO's simulated delays and edges. On the
schematic it gives at most 10.9 % on the delays (ss_125_low) and 4.3 % on the edges (ff_m40) over the nine
corners (`signoff run` in .ci/run of 2026-12-23). The LO delay runs short by 5 to 11 %, mostly in the level-up
and the line's copy, against 2 to 3 % on HO.

## Matching

The study `make matching CONFIG=lidar_pulse` (doc/lidar_pulse/matching_study.md) gives each term of HO's delay
less LO's at every corner, supply, HS and edge, predicted by the sizing and simulated with probes on each stage's
output in the switching bench. The terms that do not copy are the level-up, the D node (with HO's dependence on
HS), the filter (which holds the trim) and the latch. The front end and the buffer copy within 0.05 ns. At the
largest skew, -0.54 ns at ss_125_low, HS = 5 V, rising edge, the simulated terms are:

| term | predicted (ns) | simulated (ns) | share of 3 ns (%) |
|---|---|---|---|
| level-up | -0.33 | -0.54 | 18.0 |
| D node | -0.14 | -0.42 | 14.0 |
| filter | 0.37 | 0.37 | 12.3 |
| latch | 0.04 | 0.04 | 1.3 |
| front, buffer | 0 | 0.01 | 0.3 |

The model runs up to 0.55 ns above the simulated skew, mostly in the level-up and the D node, and its latch term
has the wrong sign on some falling edges. The trim is chosen on the simulated block, so that offset does not move
the line.

## Bench

benches/switching.sp drives HI and LI together and holds cload on HO and on LO. VDD, VCC and HB - HS rise from
0 in the first ns with both inputs low. With the supplies applied at t = 0 the operating point of the hold
gate's loop and of the latch can be metastable, and a set or a missing reset then comes before the first edge
(found at ss_125_low_supply, mismatch sample 16). From VDD = 0 the hold gate starts low and the under-voltage
detector resets the latch.

| time (ns) | HI and LI |
|---|---|
| 22 to 72 | high, one half period at 10 MHz |
| 94 to 114 | the 20 ns pulse |
| 136, 164, 192, 220 | pulses of 1, 2, 3 and 5 ns, 28 ns apart |

| figure | measured | when the edge never comes |
|---|---|---|
| ho_delay_on_ns, lo_delay_on_ns | input rising to the output at half swing | the half period |
| ho_delay_off_ns, lo_delay_off_ns | input falling to the output at half swing | the time to 94 ns |
| ho_rise_ns, ho_fall_ns, lo_rise_ns, lo_fall_ns | 10 to 90 % of HB - HS or VCC | the window's length |
| skew_on_ns, skew_off_ns | HO's delay less LO's, signed | |
| mismatch_ns | the larger skew's magnitude | |
| ho_pulse_error_ns, lo_pulse_error_ns | abs(width - 20 ns) | 20 ns, also when the output falls before it rises |
| ho_after_short_v, lo_after_short_v | HO - HS and LO at 249.9 ns | |

Every edge comes at least 22 ns after the one before, past the longest held width (19.4 ns at
ss_125_low_supply), so no edge of the period or of the 20 ns pulse is held back. The short pulses come 28 ns
apart, so where the held width passes 14 ns a pulse that comes inside the hold is swallowed, as the input stage
is meant to do, and the outputs are read once, 25 ns after the last one. The reads before each next short pulse
stay in the high side's own row high_side_short_pulse_state (design review H5). A freq other than 10 MHz stops
the run. The transient is 250 ns at a 100 ps maximum step, and a run takes about 8.5 s of one core.

## Results

`signoff sim signoff/lidar_pulse.toml switching --schematic --samples 0` at the nine corners and HS = 0 and
5 V, and `--corner tt_27 --samples 30` for the mismatch rows, and the predict bench in the `signoff run` of
.ci/run:

| row | limit | worst | where |
|---|---|---|---|
| ho_delay_on | 15 ns | 6.70 ns | ss_125_low_supply, HS = 0 |
| ho_delay_off | 15 ns | 7.52 ns | ss_125_low_supply, HS = 0 |
| ho_rise | 4 ns | 2.82 ns | ss_125_low_supply, HS = 5 V |
| ho_fall | 4 ns | 2.80 ns | ss_125_low_supply, HS = 5 V |
| lo_rise | 4 ns | 2.82 ns | ss_125_low_supply, HS = 5 V |
| lo_fall | 4 ns | 2.80 ns | ss_125_low_supply, HS = 5 V |
| delay_mismatch | 3 ns | 0.54 ns | ss_125_low, HS = 5 V |
| delay_mismatch_mc | 3 ns | 0.27 ns | tt_27, sample 19 of 30 |
| skew_on_sigma | 0.5 ns | 0.024 ns | tt_27, 30 samples |
| skew_off_sigma | 0.5 ns | 0.026 ns | tt_27, 30 samples |
| ho_pulse | 3 ns | 0.83 ns | ss_125, HS = 0 |
| lo_pulse | 3 ns | 0.35 ns | ff_m40, HS = 5 V |
| ho_short_pulse_state | 0.5 V | 0.017 V | ss_125, HS = 0 |
| lo_short_pulse_state | 0.5 V | 0.008 V | ss_125, HS = 5 V |
| predicted_delay | 30 % | 10.9 % | ss_125_low |
| predicted_edges | 30 % | 4.3 % | ff_m40 |

The block is not laid out yet, so each row's item ROW/schematic holds the schematic, and the item ROW stands on
signoff/pending until the layout exists. `make mc CONFIG=lidar_pulse` runs the mismatch rows over 300 samples
at tt_27 and HS = 0 (doc/lidar_pulse/monte_carlo.md, 290 s of wall time on eight cores). The rising skew has a
mean of -0.099 ns and a sigma of 0.026 ns, the falling one 0.208 ns and 0.027 ns, and the worst sample (196)
gives a mismatch of 0.271 ns. The skews are set by the terms that do not copy, and mismatch moves them little.

## Crossings

`make crossings CONFIG=lidar_pulse` also runs the switching bench at the high side's crossings
(doc/lidar_pulse/block_crossings.md). The only misses are the high side's known one (design review H4): ss at
-40 C with high passives at the low supply, where T_min passes 22 ns, gives pulse errors of 3.32 ns on HO and
3.05 ns on LO, and HO - HS is still 0.76 V at the end read at HS = 0 because the last short pulse's hold has not
ended. The largest skew at any crossing is 0.57 ns (ss_125_low at the low supply, HS = 5 V).
