# High side from HI to HO

The high side turns the 1.8 V logic input HI into the floating output HO. An input stage of sky130_fd_sc_hd
cells on VDD holds every level of HI for at least T_min, a pulse generator turns each edge of the held signal
into a SET or RST pulse of width Tp, and the floating receiver (doc/receiver.md) turns the pulses into HO.

| cell | ports | contents |
|---|---|---|
| input_stage_NAME | IN OUT VDD GND | maj3_1 hold gate, hold line of inv_1 stages |
| pulse_generator_NAME | IN SET RST VDD GND | pulse line of inv_1 stages, and2b_1 for SET and for RST |
| high_side_NAME | HI HO VDD HB HS GND | input_stage_NAME, pulse_generator_NAME, receiver_NAME |

Each line stage is an inv_1 into a square cap_mim_m3_1 to GND (5 um for lidar_pulse, 53 fF at tt_27 from the receiver facts), so the
line follows the cap corner as the filter's C_f does. The hd cells are written by instance with their wells at
the rails. sky130_fd_sc_hd__dlygate4sd3_1 is never used, and the netlister refuses it, because its
pfet_01v8_hvt at W = 0.42 um and L = 0.5 um fails BSIM4's parameter check at the ss corners. The three cells
that are used pass that check at ss_m40, ss_125 and ss_125_low with ng_nomodcheck left unset.

## Operation

The hold gate is a Muller C-element made of one maj3_1: OUT = maj(IN, HOLD, OUT), where HOLD is OUT inverted and
delayed by the hold line. After OUT has changed, HOLD follows T_min later, and until then OUT keeps its level
whatever IN does. A HI pulse longer than T_min therefore passes with both edges delayed by one gate. A shorter
pulse is stretched to T_min, and a HI level that comes back within T_min of the last change is taken only once
T_min has passed. Every set therefore has its reset at least T_min later, and a short pulse gives a full pair
of pulses and never a set alone. With HI low at the operating point OUT can only be low, because OUT high would
make HOLD low as well.

The pulse generator delays the held signal by the pulse line (an even count of stages) and gives

    SET = IN and not DEL        RST = DEL and not IN

so each rising edge gives a SET of width Tp and each falling edge an RST of width Tp. The edge gates drive the
level-shift gates directly at 1.8 V.

## Sizing

The functions are in predriver/sizing/pulse.py, and the cell delays in predriver/facts/logic.py. The logic
facts are measured per corner at the nominal supply and again at the low one (VDD 1.62 V): a line stage's delay
for each output edge (in a chain of six stages), the hold gate's and edge gates' delays with the loads they have
in the design, and the 10-90 % edges of SET and RST at the level-shift pair's gate, the pair at its sized length.
The receiver's terms come from its stage models (doc/receiver.md) at the same corner and supply, with SET's
edge from these facts and 5 fF on every floating net ([pulse] wiring), room for the layout's wiring and for the
models, which run up to 8 % short on t_f. Each term is the slower of a set and a reset. The recovery and the
blanking take D's own wiring of 2 fF (wire_c), as the level shifter's sizing does (design review M3).

    Tp >= margin * (t_LS + t_f + t_latch)                           (margin 2, each term at the same point)
    Tp >= t_LS + t_f + B + t_f + t_latch     where B > 0             (a ramp that starts as the filter completes)
    B_rise = vboot R_L C_g / V_b      if SR R_L C_g >= V_b, else 0
    B_fall = vboot R_L C_g / (dV - V_sw)    if SR R_L C_g >= dV - V_sw, else 0
    t_rec = R_L C_D ln(dV / V_b)                                    (D back to the blocking depth)
    T_min >= Tp + recovery_margin * t_rec                           (recovery_margin 2, high and low levels)
    Tp + t_rec <= 20 ns - 3 ns,  T_min <= 20 ns and half a period

Every rule holds at each of the 16 points, the eight corners at both supplies. t_LS is the longer of its values
at HS = 0 and vboot. The pulse line gets the least even count and the hold line the least odd count that meet
these at every point. The blanking uses C_g, the part of C_D tied to GND, because an HS ramp moves HB, HS and the
floating part of C_D together and drags only C_g (design review P1). For lidar_pulse a 5 V/ns ramp drags D by at
most 0.46 V, less than the blocking depth and less than dV - V_sw, so both blankings are 0 everywhere and the
first rule sets Tp. A held width up to the 20 ns test pulse stretches nothing, so that is T_min's bound. The
bound Tp + t_rec <= 17 ns keeps the pulse row's 3 ns between the end of a 20 ns pulse's set and its reset.

For lidar_pulse the sizing gives 18 pulse stages and 23 hold stages. The hd line and the MIM loads spread by a
factor 2.2 between ff at 125 C with low passives and ss at 125 C with high passives at the low supply, while
the receiver's stage times spread by about 1.6, so the fast points bind. ff_125 binds both lines: Tp over the
stage times is 2.13 there (16 stages would give 1.89), and T_min exceeds Tp plus twice the recovery by only
0.26 ns. T_min then reaches 19.4 ns at ss_125 at the low supply, and 15.8 ns at its nominal supply. Lines of
inv_1 into a res_high_po and a MIM capacitor, and inv_1 into MOS capacitors, were tried at every corner and
both supplies, one ngspice run of a six-stage chain per point from scratch decks that the project does not
keep. None cut the spread enough to bring T_min under 17 ns, because the paired passive corners alone spread an
RC by about 1.65. The report
doc/lidar_pulse/high_side_predictions.md gives every point, and beside Tp its ratio to the stage times that the
stage benches simulate.

## Bench

benches/high_side.sp drives HI from benches/high_side_drive.sp and holds cload on HO. HI starts high and
falls at 1 ns, so that a reset comes first, because the latch's operating point with HB - HS applied at t = 0
can be metastable.

| time (ns) | HI |
|---|---|
| 1 | falls |
| 22.1 to 22.1 + 1 / (2 freq) | high, one half period |
| 94.1 to 114.1 | the 20 ns pulse |
| 136.1, 176.1, 216.1, 256.1 | pulses of 1, 2, 3 and 5 ns, 40 ns apart |

| figure | measured | when the edge never comes |
|---|---|---|
| delay_on_ns | HI rising to HO - HS at half swing | the half period |
| delay_off_ns | HI falling to HO - HS at half swing | the time to 94 ns |
| rise_ns, fall_ns | 10 to 90 % of HB - HS | the window's length |
| pulse_error_ns | abs(HO width - 20 ns) | 20 ns, also when HO falls before it rises |
| after_short_v | the largest HO - HS at 175.5, 215.5, 255.5 and 295.5 ns | |

Every edge of HI comes at least 20 ns, the longest held width that the sizing allows, after the one before it,
so the hold gate never holds an edge back. A short pulse is stretched to T_min, and its low level is then held
for T_min, so the short pulses are 40 ns apart. The transient is 296 ns at a 100 ps maximum step. A freq
outside 10 to 16.7 MHz does not fit the timeline and stops the run. benches/high_side_stages.sp uses the same
drive and gives SET's width (tp_ns) and the held width of the 1 ns pulse (t_min_ns) for the predictions.

The timeline was 31 ns between short pulses, room for held widths of up to 15.5 ns, and the rise came 17 ns
after the first fall. With the sizing at the low supply T_min reaches 19.4 ns. On the old timeline the first rise
is then held back at ss_125_low_supply, where high_side_delay_on reads 9.26 ns against 6.54 ns predicted, and the
1 ns and 3 ns pulses are swallowed while the short-pulse row still passes (0.019 V). The locked switching bench
will need the same room, which its plan of 250 ns can't hold (design review H5). The run takes 5.1 s of one core
at ss_125_low_supply.

## Results

`signoff sim signoff/lidar_pulse.toml high_side --schematic` at the nine corners (the seven of the
specification, the project's ss_125_low and ss_125_low_supply) and HS = 0 and 5 V:

| row | limit | worst | where |
|---|---|---|---|
| high_side_delay_on | 15 ns | 6.70 ns | ss_125_low_supply, HS = 0 |
| high_side_delay_off | 15 ns | 7.52 ns | ss_125_low_supply, HS = 0 |
| high_side_rise | 4 ns | 2.82 ns | ss_125_low_supply, HS = 0 |
| high_side_fall | 4 ns | 2.80 ns | ss_125_low_supply, HS = 5 V |
| high_side_pulse | 3 ns | 0.82 ns | ss_125, HS = 0 |
| high_side_short_pulse_state | 0.5 V | 0.9 uV | tt_m40, HS = 5 V |

benches/short_low.sp is the mirror of the short pulses: HI is held high from 22 ns and falls for 1, 2, 3 and 5 ns
at 62, 102, 142 and 182 ns. Each low pulse is stretched to T_min, so its set follows the reset by T_min less Tp
(2.1 to 4.4 ns) and comes while the reset side's D node is still recovering. drop_v is HB - HS less the least of
HO - HS at 61.5, 101.5, 141.5, 181.5 and 225.5 ns. The transient is 226 ns at a 100 ps maximum step, and the nine
corners at both HS took 37 s of wall time at three runs at a time.

| row | limit | worst | where |
|---|---|---|---|
| high_side_short_low_pulse_state | 0.5 V | 2 uV | ss_125_low_supply, HS = 0 |

The high side is not laid out yet, so each row's item ROW/schematic holds the schematic, and the item ROW stands
on signoff/pending under the locked row lidar_pulse:spec:high_side_* until the layout exists.

## Faults of the lines

A random draw of faults on the schematic left two kinds in the delay lines that no row catches. They were run on
the high_side bench and its stage bench at ff_125 and ff_m40 at the nominal supply and at ss_125 at the low
supply (HS = 0, outside CI):

| fault | effect | against |
|---|---|---|
| one MIM of the hold line removed | T_min 0.52 ns shorter at ff_125 (8.35 ns), 0.75 ns at ff_m40, 1.13 ns at ss_125 low supply | T_min - Tp stays 1.61 ns at ff_125, 1.8 times the recovery of 0.90 ns |
| one MIM of the pulse line removed | Tp 0.33 ns shorter at ff_125 (6.42 ns), 0.50 ns at ff_m40, 0.88 ns at ss_125 low supply | Tp stays 2.10 times the simulated stage times at ff_125 and 2.09 at ff_m40 |
| RST's and2b_1 powered from DEL | delay_off 0.09, 0.08 and 0.17 ns longer, pulse error up to 0.19 ns longer | every row far inside its limit |

A removed or opened MIM takes at most one stage's load, and a quarter of its area takes less, so the lines keep
Tp at least twice the stage times and T_min past Tp by more than one recovery. The block keeps working with one
MIM missing in either line, and the draw row for the line capacitors is closed. RST is high only while DEL is
high, so its gate powered from DEL has the same logic, and only its rise is slower. That shift falls on the high
side alone. With the fault in a copy of the cells, the block's switching bench at ff_125, ff_m40 and
ss_125_low_supply (`signoff sim signoff/lidar_pulse.toml switching --schematic`, outside CI) gives a worst skew
of 0.67 ns against 0.50 ns without it, at ss_125_low_supply and HS = 0, so delay_mismatch bounds it at 3 ns and
the draw row is closed. The same copy passes the idle and startup benches at the nine corners (idle_ua 9.18 to
12.45 uA, HO after power-up 5.3 uV at most). The idle row reads VCC and HB alone, so no fault on VDD reaches it,
and the latch starts reset without RST. Two side effects remain that no row bounds: the front end's own reset
pulse at power-up peaks at 0.81 to 1.01 V instead of 1.63 to 1.81 V, and while a set is high RST has no supply,
so a 5 V/ns HS ramp 0.5 ns after the edge lifts it to 0.56 V (0.01 V without the fault). slew_in_pulse and slew
still pass.

## Crossings

`make crossings CONFIG=lidar_pulse` runs the high_side bench on the schematic at the crossings of process,
temperature and passives, each at nominal supply and at low supply (VDD 1.62 V, HB - HS and VCC 4.5 V), and
writes doc/lidar_pulse/crossings.md. One crossing misses a row: ss at -40 C with high passives at the low supply
(not a corner of the specification) gives a pulse error of 3.31 ns at both HS values against 3 ns. The hd cells
are slowest there (cold, low VDD and high MIM), so Tp is 17.6 ns against 6.7 ns at ff_125 and T_min passes
22 ns, past the 20 ns pulse, which is stretched. The lines are sized for Tp of twice the stage times at ff_125,
where the hd cells are fast and the receiver's RC is at its low corner, and their 2.6 times spread carries that
to the slow crossing. The same crossing at the nominal supply gives Tp 12.9 ns and T_min 16.8 ns and no miss.
The miss stands on signoff/pending (unbuilt:study:crossings) and in the review table (H4). Every other crossing
holds every row. Before the pulse sizing took the low supply, ss_125 with high passives at low supply missed
high_side_short_pulse_state (design review H2). That corner is now ss_125_low_supply in the specification's
run, and its rows pass.

With the hold gate bypassed, the short-pulse row fails on the schematic at ff_m40, where HO is left at 5.0 V
after a short pulse, and still holds at tt_27 and ss_125 (design review H3).
