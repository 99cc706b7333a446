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
facts are measured once per corner: a line stage's delay for each output edge (in a chain of six stages), and
the hold gate's and edge gates' delays with the loads they have in the design. The receiver's terms come from
its own sizing at the same corner (doc/receiver.md).

    Tp >= margin * (t_LS + t_f + t_latch)                           (margin 2, each term at the same corner)
    Tp >= t_LS + t_f + B + t_f + t_latch     where B > 0             (a ramp that starts as the filter completes)
    B_rise = vboot R_L C_g / V_b      if SR R_L C_g >= V_b, else 0
    B_fall = vboot R_L C_g / (dV - V_sw)    if SR R_L C_g >= dV - V_sw, else 0
    t_rec = R_L C_D ln(dV / V_b)                                    (D back to the blocking depth)
    T_min >= Tp + recovery_margin * t_rec                           (recovery_margin 2, high and low levels)
    Tp + t_rec <= 20 ns - 3 ns,  T_min <= 17 ns and half a period

t_LS is the longer of its values at HS = 0 and 5 V. The pulse line gets the least even count and the hold line
the least odd count that meet these at every corner. The blanking uses C_g, the part of C_D tied to GND,
because an HS ramp moves HB, HS and the floating part of C_D together and drags only C_g (design review P1).
For lidar_pulse a 5 V/ns ramp drags D by at most 0.46 V, less than the blocking depth and less than
dV - V_sw, so both blankings are 0 at every corner and the first rule sets Tp. The margin of 2 covers the
receiver's stage model, which ran up to 28 % short of its stage bench (doc/lidar_pulse/receiver_predictions.md).

For lidar_pulse the sizing gives 14 pulse stages and 19 hold stages (21 before the swing limiter, which lowered
the largest swing and with it the D node's recovery). The binding corner for Tp is ff_m40, where the hd cells
are fast and C_f is at its high corner (Tp / (t_LS + t_f + t_latch) = 2.22). The binding corner
for T_min is ff_125, where the line is fastest against the D node's recovery. The report
doc/lidar_pulse/high_side_predictions.md gives every corner.

## Bench

benches/high_side.sp drives HI from benches/high_side_drive.sp and holds cload on HO. HI starts high and
falls at 1 ns, so that a reset comes first, because the latch's operating point with HB - HS applied at t = 0
can be metastable.

| time (ns) | HI |
|---|---|
| 1 | falls |
| 18.1 to 18.1 + 1 / (2 freq) | high, one half period |
| 86.1 to 106.1 | the 20 ns pulse |
| 124.1, 155.1, 186.1, 217.1 | pulses of 1, 2, 3 and 5 ns, 31 ns apart |

| figure | measured | when the edge never comes |
|---|---|---|
| delay_on_ns | HI rising to HO - HS at half swing | the half period |
| delay_off_ns | HI falling to HO - HS at half swing | the time to 86 ns |
| rise_ns, fall_ns | 10 to 90 % of HB - HS | the window's length |
| pulse_error_ns | abs(HO width - 20 ns) | 20 ns, also when HO falls before it rises |
| after_short_v | the largest HO - HS at 154.5, 185.5, 216.5 and 247.5 ns | |

The short pulses are 31 ns apart, so a stretched pulse of up to about 15 ns has room to end, with its HO
pulse, before the next one, and the next one is not held back. The transient is 250 ns at a 100 ps maximum
step. A freq outside 10 to 16.7 MHz does not fit the timeline and stops the run. benches/high_side_stages.sp
uses the same drive and gives SET's width (tp_ns) and the held width of the 1 ns pulse (t_min_ns) for the
predictions.

## Results

`signoff run signoff/lidar_pulse.toml --only spec,faults` on the schematic at the eight corners and HS = 0 and 5 V,
with the swing limiter in the level shifter:

| row | limit | worst | where |
|---|---|---|---|
| high_side_delay_on | 15 ns | 6.75 ns | ss_125, HS = 0 |
| high_side_delay_off | 15 ns | 7.68 ns | ss_125, HS = 0 |
| high_side_rise | 4 ns | 2.60 ns | ss_125_low, HS = 5 V |
| high_side_fall | 4 ns | 2.66 ns | ss_125, HS = 5 V |
| high_side_pulse | 3 ns | 0.89 ns | ss_125, HS = 5 V |
| high_side_short_pulse_state | 0.5 V | 2 uV | ff_m40, HS = 5 V |

The high side is not laid out yet, so each row's item ROW/schematic holds the schematic, and the item ROW stands
on signoff/pending under the locked row lidar_pulse:spec:high_side_* until the layout exists.

## Crossings

`make crossings CONFIG=lidar_pulse` runs the high_side bench on the schematic at the crossings of process,
temperature and passives, each at nominal supply and at low supply (VDD 1.62 V, HB - HS and VCC 4.5 V), and
writes doc/lidar_pulse/crossings.md. Every row holds there. Before the swing limiter, ss_125 with high passives
at low supply missed high_side_short_pulse_state (1.64 V at HS = 0 and 0.76 V at HS = 5 V): the hold line of 21
stages gave T_min near 17.6 ns, and the bench's short pulses, 31 ns apart, fell inside the previous hold. The
limiter lowered the largest swing and with it the D node's recovery, so the sizing now asks 19 hold stages, and
the same case reads 0.020 and 0.011 V. The pulse sizing still sees the nominal supply only, so this margin at the
low supply is observed, not sized (design review H2). The largest figures at the crossings are delay_on 8.70 ns
(ss, -40 C, high passives, low supply, HS = 0) and a pulse error of 0.89 ns (ss, 125 C, high passives,
nominal supply).

With the hold gate bypassed, the short-pulse row still holds on the schematic at tt_27, ss_125 and ff_m40,
because SET and RST of equal width behave alike without mismatch (design review H3).
