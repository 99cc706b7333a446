# Floating receiver

The receiver turns the set and reset pulses of the pulse generator into HO. Two nfet_g5v0d10v5 pull the nodes
D_set and D_rst down from HB through res_high_po loads, and a swing limiter in the deep n-well holds each D node
above HS. A pulse filter accepts a set only
while D_set is deep and D_rst is still near HB (and the reverse for a reset), delays it through R_f into C_f,
and passes it to an RS latch of own 5 V NOR gates. The latch drives the HO buffer (doc/ho_buffer.md). An
under-voltage detector on HB - HS holds the latch reset until the floating supply is up. Each configuration
has its own cells in cells/NAME/.

| cell | ports | contents |
|---|---|---|
| level_shifter_NAME | SET RST DS DR HB HS GND | pair MS, MR (sources and bodies at GND), loads XRS, XRR from HB (bodies at GND), limiter MFS, MFR, MLB, MLD0, MLD1, XCREF |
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

During a pulse the limiter stops D a few hundred mV above HS (see Swing control below), so the accepting input
always sees a full swing and no gate on D sees more than HB - HS.

### Accepting NOR and C_f inside their ratings

Each accepting NOR has the blocking input's pfet at HB and D's pfet next to OK. When the other side's blocking
output rises while D is high, both pfets turn off, and the upper pfet's channel and overlap charge lands on the
inner node between them (mas_p0, mar_p0). With nothing else on that node it rose 0.47 to 0.60 V past HB, where
its p+ junction conducts into the n-well (design review V1). A MIM from the inner node to HB (XCHS, XCHR) now
takes the charge:

    q = W_p cg_p vboot / 2                                   (the drain's half of the gate charge on a fast edge)
    C_hold >= q / 0.3 V - 2 W_p cd_p                         (0.3 V, the device-voltage check's forward limit)

The sizing takes the least square on a 0.1 um grid that meets this at every corner and both supplies
(predriver/sizing/filter.py, hold_capacitor_side): 6.1 um, 67 to 90 fF, for q of 20.9 to 22.1 fC, bound at
ff_125, where the MIM is thinnest. The hold MIM sits at HB on both plates while the upper pfet conducts, so it adds
nothing to t_LS, and the low side's copy has none, because its upper pfet's gate is at GND and its inner node never
floats.

C_f is two equal MIM squares in series (XCFS0 and XCFS1, and R), so each holds half of the filter node's swing,
2.5 V at vboot = 5 V against the 5.0 V rating of cap_mim_m3_1 (SKY130 PDK documentation, "Device Details", MiM
capacitors). One 5 um square sat at its rating at every pulse and reached 5.003 V as the receiver bench releases
its reset (design review V2). Two 7.1 um squares give 52.6 fF at tt_27 against 53.0 fF, so R_f stays 50 um. The
middle node has no DC path. In silicon the whole floating domain starts discharged and both ends of C_f sit at HS
at rest, so the node starts at HS and follows its capacitors. ngspice can't solve an operating point with it: gmin
and source stepping fail, and every bench that holds the filter starts from ngspice's transient operating point,
which ramps the sources from zero as the silicon does. signoff notes this for each such bench ("an operating point
converged only by ngspice's transient fallback"). In a stand-alone deck of two MIMs behind a resistor ngspice did
solve it. The sizing stops if either capacitor would see more than 80 % of its rating.

The device-voltage check's runs over every bench of the block at the configuration's eight corners, per corner with
the filter's pfets (their clamps apart) and C_f picked out, on the cells before and after these mends:

| corner | filter pfets' junction forward, before (V) | after (V) | across C_f, before (V) | across each C_f MIM, after (V) |
|---|---|---|---|---|
| tt_27 | 0.560 | 0.180 | 5.001 | 2.501 |
| tt_m40 | 0.595 | 0.176 | 5.001 | 2.501 |
| tt_125 | 0.482 | 0.185 | 5.002 | 2.501 |
| ss_m40 | 0.588 | 0.190 | 5.001 | 2.501 |
| ss_125 | 0.505 | 0.166 | 5.002 | 2.501 |
| ff_m40 | 0.597 | 0.166 | 5.001 | 2.501 |
| ff_125 | 0.465 | 0.202 | 5.002 | 2.501 |
| ss_125_low | 0.499 | 0.198 | 5.002 | 2.501 |

With the 6.1 um MIM the equation gives a rise of 0.22 to 0.30 V over the corners, above the simulated 0.17 to
0.20 V, so the half-charge estimate errs on the safe side.

Other mends were weighed before the hold capacitor was chosen:

| mend | result |
|---|---|
| D's pfet at HB and the blocking input's next to OK | simulated at every corner: the inner node stays within 0.16 V of HB, but at the end of each accepted pulse it discharges through the lower pfet, whose channel pulls the other side's blocking output 0.91 to 0.92 V below HS, because the blocking inverter's 0.42/5 um nfet can't hold it; the nfet's drain junction then conducts and the NOR's lower pfet sees 5.92 V gate to body |
| a keeper pfet from the inner node to HB | not simulated: it would have to take about 20 fC in 0.1 ns, and a keeper that strong passes current into OK against the blocking nfet when both D nodes fall together |
| hold MIM of 5 and 7.1 um square | simulated on the receiver bench at ss_m40 and ff_m40: 0.236 and 0.153 V past HB at ss_m40, HS = 5 V |
| a 5 V MOS capacitor for C_f (gate rated 5.5 V) | not simulated: its capacitance collapses over the first volt of the filter node's rise, so t_f's model would need its C(V), and its margin is 10 % |

The clamps are off 5 V devices whose drain junctions hold the D nodes near the floating rails under HS ramps. An nfet in the
p-well at HS (gate and source at HS) conducts when D falls more than a junction drop below HS, and a pfet in
the n-well at HB conducts when D rises above HB. The kit's diode sky130_fd_pr__diode_pd2nw_05v5 was tried first
and left out because ngspice could not find a transient operating point with it at zero bias (timestep too
small at the first point).

The under-voltage detector sets a node G one diode-connected pfet (0.42/4 um) below HB against forty series nfets
(0.42/4 um each) gated by HB. G drives a sensing nfet (0.42/10 um) against fifteen series pfets (0.42/4 um) gated
by HS and, once UV is low, a second sensing nfet in series with an nfet on uv_b, which gives hysteresis. Two
inverters give UV, which is an input of the NOR3 that drives Q, so UV holds Q low. The stacks are drawn of 4 um
devices, because the kit's model drove the inner nodes of 20 um stacks to tens of volts under fast supply ramps
(design review B6).

The sizing predicts the release, where the sensing nfet at V_G = V - V_SG,D(I_sink) takes the load's current with
its drain at the first inverter's switching threshold, and the fall, where both sensing paths together take it
(predriver/sizing/latch.py on the device facts of predriver/facts/detector.py, written to sizing.json under
`uv_predicted`). The study `.venv/bin/python -m predriver.uv_study lidar_pulse`, run outside CI, ramps the committed
cell alone with S and R at HS from 0 to vboot + 1 V and back at 3 V/ms, at the nine corners of signoff's run
(doc/lidar_pulse/uv_detector.md):

| figure | predicted | simulated | largest difference |
|---|---|---|---|
| release, HB - HS rising | 1.85 to 2.87 V | 1.85 to 2.87 V | 2 mV |
| fall, HB - HS falling | 1.69 to 2.66 V | 1.68 to 2.65 V | 9 mV |
| hysteresis | 0.16 to 0.21 V | 0.17 to 0.22 V | 11 mV (ss_125) |
| current from HB at vboot = 5 V | 1.92 to 4.37 uA | 1.92 to 4.37 uA | 0.3 % |

The highest release is 2.87 V (ss_m40), well under 4.0 V. The lowest margin of the fall over the working voltage
V_TN + |V_TP| of the latch's devices (at 100 nA per square) is 0.38 V (ss_125). Q is low at the top of every
ramp, and at ss_125_low_supply (vboot = 4.5 V) the current is 1.53 uA. A second ramp at 1.5 V/ms moves no
threshold by more than 2 mV. tests/test_uv_detector.py holds the prediction against a ramp of the cell at tt_27
within 30 mV. An operating point of the cell alone at 5 V is no measure of the current at 125 C, because it lands
on the latch's metastable state (Q at 2.76 V and QB at 3.00 V) and draws 0.47 mA, in a single run at tt_125
outside the study.

Inside the block the detector holds the latch reset through the startup bench's 10 ns and 10 us ramps at the nine
corners, and its current counts in the idle bench (doc/block.md). Not run: mismatch, extraction, and the
thresholds under ramps faster than 3 V/ms. The working voltage is a device criterion, and no run sets or resets
the latch at the fall voltage.

### Brownout

The latch starts reset without the detector, because QB's pull-up (two pfets in series) is stronger than Q's
(three in series, with the buffer's input and three drains on Q). The startup bench therefore can't show that the
detector works. benches/brownout.sp can: on the high side, HI rises at 20 ns and stays high, HB - HS dips from
vboot to `dip` in 10 ns at 100 ns and comes back at 2.1 us, and HO - HS is read at 2.5 us. The detector must
have reset the latch, so HO is low although HI is high, and a fresh HI edge at 2.8 us must set it again. A set
that is missing before the dip or after the fresh edge prints vboot. The transient is 3.3 us at a 2 ns maximum
step and takes about 4 s of one core at ss_125_low_supply.

| row | dip | limit | worst | where |
|---|---|---|---|---|
| high_side_brownout_reset | 1.5 V | 0.5 V | 0.19 uV | ff_125 |
| high_side_deep_brownout_reset | 0.6 and 1.0 V | 0.5 V | 5 V, missed at 8 of 18 points | the 125 C corners |

At 125 C the detector releases at 1.85 to 2.04 V, but below 1.0 to 1.2 V its own output stage has too little
supply to drive UV high, while the latch keeps its state down to 0.6 V. After a dip to 0.6 V HO comes back set at
tt_125, ss_125, ff_125, ss_125_low and ss_125_low_supply, and after 1.0 V at the three ss corners at 125 C
(`signoff sim signoff/lidar_pulse.toml brownout --schematic`). Had HI fallen during the dip, its reset pulse
would have been lost with the receiver unpowered, and HO would come back high against a low HI. This is not
mended yet (design review B10).

Faults of a random draw in the latch and detector, each in a copy of the cells through the idle, startup,
switching and brownout benches at the nine corners (outside CI):

| fault | effect | caught by |
|---|---|---|
| the detector's output tied off (UV at HS) | the latch is never reset by the detector | high_side_brownout_reset at every corner |
| a sink nfet (MUS0 or MUS20) opened | the same | high_side_brownout_reset at every corner |
| a sink nfet tied gate to drain | lower release, UV never asserted at 125 C on a slow ramp | high_side_brownout_reset at the 125 C corners |
| a sink nfet shorted | release 10 mV higher | harmless |
| the NOR3's UV pfet tied gate to drain | Q settles 0.35 to 0.65 V below HB, turn-off up to 1.63 ns shorter | harmless: delay_mismatch 1.40 ns, ho_pulse 1.12 ns against 3 ns |
| the same pfet at a quarter width | turn-on 0.15 ns longer, turn-off 0.53 ns shorter | harmless: every row far inside its limit |

## Swing control

At HS = 5 V the pair starts a pulse at Vds = 10 V and stays saturated, and its current with the body current of
this model passes vboot / R_L at the strong corners. Without control, D fell to 0.64 V below HS at tt_27 and to
0.86 V below HS at ff_m40, so HB - D reached 5.64 and 5.86 V across the gates of the filter's pfets (rated
5.5 V), the load saw more than its 5.0 V, and the clamp to HS forward-biased into the floating p-well on every
pulse (design review D1). Each D node therefore has a follower from HB:

| device | connection | role |
|---|---|---|
| MFS, MFR | nfet_g5v0d10v5, drain HB, gate REF, source D, body HS | sources the pair's excess current once D reaches REF less one V_GS |
| MLD0, MLD1 | two diode-connected nfet_g5v0d10v5 stacked from HS | set REF about two V_GS above HS |
| MLB0 to MLB14 | fifteen pfet_g5v0d10v5 0.42/4 um in series, from HB, gates at HS | bias the diodes (0.8 to 1.9 uA from HB) |
| XCREF | cap_mim_m3_1 from REF to HB | holds REF while a follower turns on |

At rest D sits at HB and the followers are off (their gates sit about 3 V below their drains and sources). A
pulse pulls D down until D = REF - V_GS,F, where the follower takes the rest of the pair's current from HB. The
knee D - HS = 2 V_GS,D - V_GS,F tracks the nfet threshold, so it stays between 0.37 and 1.03 V over every corner,
supply and HS, and HB - D stays under HB - HS. At HS = 5 V the pair's drain therefore sits 0.4 to 0.8 V above HS
during a pulse, about 1 V higher than without the limiter, when the clamp pulled D below HS. Its body current is
higher with it, only while a pulse lasts (a peak near 1 mA against 0.45 to 0.62 mA, in the review's runs of the
prototype, which had a 20 um follower). The limiter lets the pair be stronger than the top of the swing would
otherwise allow, so the pair is 4 um wide and also swings dV_min at the low supply.

C_REF goes from REF to HB rather than to HS. At power-up REF then starts near HB and the diodes pull it down to its
level at once, where the bias alone would take hundreds of ns to charge it. With C_REF to HS, a set 2 ns after a
10 ns HB - HS ramp took D 0.69 V below HS and HB - D to 5.69 V (ff_m40, HS = 5 V). With C_REF to HB the same case
keeps D at HS or above and HB - D under 4.38 V at every corner and supply.

Three other schemes were run on the receiver bench at the eight corners, both supplies and both HS values, and a
fourth was weighed by calculation only, before this one was chosen:

| scheme | result |
|---|---|
| pfet cascode between D and the pair, gate at HS, n-well at HB | the body effect at Vsb of about 2.5 V puts the knee near HS + 2.4 V, so HB - D reaches only 1.9 to 2.8 V, short of dV_min |
| the same cascode in its own n-well tied to its source, outside the deep n-well | HB - D of 2.4 to 2.8 V at HS = 0 at the ss corners and low supply, still short, and the well adds capacitance to GND on D |
| three diode-connected pfets (2/0.5 um) from HB to D | a soft knee that can't take the saturated pair's current, so HB - D still reached 5.82 V at ff_m40, HS = 5 V |
| pair current set by a reference (source degeneration or a mirror), not simulated | the swing would follow VDD - V_GS, which spreads by about 2 over corners and supplies where the bounds allow about 1.4, and the body current at HS = 5 V adds to it |

The follower clamp was kept because its knee is referenced to HS, where the clamp and the gate ratings are, and
because it needs no bias beyond the 0.8 to 1.9 uA of its diodes. An HB-referenced knee would have to sit between
dV_min at the nominal supply (3.13 V) and 4.2 V at the low supply, about 15 % either side of its centre for
process, temperature and the knee's own current. doc/lidar_pulse/swing_study.md
(`python -m predriver.swing_study lidar_pulse`) gives HB - D and D - HS at every corner, supply and HS beside the
sizing's prediction. In that run HB - D runs from 3.97 to 4.62 V at the nominal supply and from 3.14 to 4.06 V at
the low supply, and D stays at least 0.38 V above HS (ff_125, HS = 5 V). The drooped prediction agrees with the
simulation within 0.04 V at every point.

In the review's runs of the prototype (a 20 um follower) the knee moved with a sigma of 7 mV over 30 mismatch
samples at tt, and a 5 V/ns ramp during a pulse lowered it by about 20 mV. The clamp margin was raised from 0.2 to
0.3 V for these. The ramp was not repeated on the committed sizes.

On the committed sizes, `python -m predriver.swing_study lidar_pulse --mismatch` runs the receiver bench through
signoff sim with 30 mismatch samples at the points nearest the bounds, chosen from signoff's runs of every corner
without mismatch (doc/lidar_pulse/swing_study.md, section Swing under mismatch):

| point | figure | without mismatch | sigma | worst of 30 | bound |
|---|---|---|---|---|---|
| ff_125, nominal supply, HS = 5 V | least D - HS | 0.376 V | 11.5 mV | 0.352 V (sample 1) | at least 0.3 V |
| ff_125, nominal supply, HS = 5 V | largest HB - D | 4.624 V | 11.5 mV | 4.648 V (sample 1) | at most 4.70 V |
| ss_125_low, low supply, HS = 0 | HB - D of the shallower node | 3.135 V | 29.2 mV | 3.039 V (sample 23) | at least 2.898 V |
| ss_m40, low supply, HS = 0 | HB - D of the shallower node | 3.492 V | 24.5 mV | 3.400 V (sample 23) | at least 2.898 V |

HB - D is least at ss_125_low, where the weak pair into the low R_L sets the swing and the follower stays off, so
its worst sample is 1.54 times that corner's accepting depth. ss_m40 has the deepest accepting depth, the one that
sets dV_min, and its worst sample is 1.64 times it. No sample passes a bound. The HS ramps and extraction were not
run under mismatch.

### Faults of the draw

A random draw of faults in the level shifter (seed 20261228, the high_side bench at ss_125 and ff_m40 and the
device-voltage check) left three that nothing caught. Each was run again in a copy of the cells, through the
high_side bench at ss_125 and ff_m40, the device-voltage check, and the benches named below at the nine corners.

| fault | what it does on the schematic | caught by |
|---|---|---|
| the reset side's load XRR at a quarter width | the kit's model gives 87 to 189 kOhm, 5.8 to 8.8 times R_L, so D_rst takes 3.0 to 7.3 ns to come back above the blocking depth against 0.5 to 1.0 ns, and a set that follows its reset by T_min less Tp (2.1 to 4.4 ns) is still blocked; at ff_125 it is lost and HO stays low with HI high | high_side_short_low_pulse_state on benches/short_low.sp (5 V at ff_125 at both HS, against 2 uV unfaulted), tests/test_high_side_bench.py |
| the middle bias pfet MLB7 tied gate to drain | the bias falls to 0.32 to 0.73 uA (0.30 to 0.47 of its value), REF by 0.10 to 0.14 V; every row is met, idle_current is 0.4 to 0.8 uA lower, and the swing study stays inside its bounds by 1 mV (HB - D 4.699 V, D - HS 0.301 V at ff_125, HS = 5 V) | nothing on the schematic; listed for LVS of the drawn level shifter |
| the set side's follower gate opened | ngspice solves the floating gate at about two thirds of HB - HS, so the follower still clamps, late: D - HS falls to 0.10 V at ff_m40, HS = 5 V, and HB - D reaches 4.90 V; every row is met. Tied to HS the gate lets D fall 0.77 V below HS (58 excesses of the device-voltage check), and tied to HB the swing stays short of the accepting depth (the receiver's rows fail) | nothing on the schematic; listed for LVS of the drawn level shifter |

The same narrow load on the set side fails high_side_short_pulse_state at ff_125, the mirror of the first case.
The device-voltage check failed in each copy, but only on figures of the low side and the kit's logic cells that
moved by up to 79 mV with the shared time steps of the block's transient, on entries that stood at their bounds.
A copy with one bias pfet 0.43 um wide in place of 0.42 um moved the high side's input stage by 12 mV the same
way, so these are not catches. These runs used the cells before the filter's hold capacitor and series C_f came
in (commit f38a1fd), except the short-low bench, which ran on the current cells.

## Sizing

The functions are in predriver/sizing/level_shift.py, filter.py, latch.py and receiver.py, and the device facts
in predriver/facts/receiver.py. The facts are measured once per corner, with the corner's res and cap sections
swapped into the kit's process section, at the nominal supply (VDD 1.8 V, HB - HS 5 V) and again at the low
supply (VDD 1.62 V, HB - HS 4.5 V): the pair's drain current per um at VDD gate drive for lengths from 0.5 to
2 um and Vds from 0 to 10.5 V (body current included), measured at the pair's own width because a 4 um device
carries about 6 % more per um than a 10 um one; the pair's current over its gate at Vds = vboot and 2 vboot;
the follower's current per um with its gate on the limiter's REF and its source swept from HS to HB, REF itself,
the diodes' bias current, the follower's gate charge as its source steps from HB to 0.4 V over HS, res_high_po
resistance per um and of its heads, its body capacitance per um, cap_mim_m3_1 capacitance per area and
perimeter, the three gate thresholds, and the DC output current of the accepting NOR and of the latch's gates
over a 0.25 V grid of input and output voltage. The facts are cached under a digest of the decks, the model files
they read and ngspice, so a changed size, supply, corner or model file measures anew.

    V_sw(supply) = max over corners of the accepting depth              (2.24 V at 5 V, 2.07 V at 4.5 V)
    dV_min(supply) = swing_margin * V_sw(supply)                         (1.4, so 3.13 and 2.90 V)
    dV_max(supply) = vboot(supply) - clamp_margin                        (0.3 V, so 4.70 and 4.20 V)
    C_D = C_g + clamps + follower source + blocking and accepting gate inputs
    C_g = W_pair * cd_n + l_R * c_res + wire_c                          (tied to GND)
    R_L C_D <= hs_share / ln(dV_min / (dV_min - V_sw)) at each supply   (1 ns, so 0.80 ns)
    R_L C_g >= window_margin * V_b / SR                                 (1.5, 5 V/ns, so 0.42 ns)
    0 = (HB - D) / R_L + W_F I_F(D - HS + droop) - W_pair I_pair(D)     (settled D)
    droop = W_F q_F / C_REF <= ref_droop                                (0.15 V)

R_L is the longest load that keeps R_L C_D under its bound at every corner, which is the least switching
energy the delay budget allows. The pair is 4 um wide (about ten times the least width). The follower is the
narrowest of a list of widths, and the pair's length the longest of the measured lengths, for which the settled
swing HB - D stays at or above dV_min and the swing with REF drooped stays at or below dV_max at every corner,
at both supplies and at HS = 0 and vboot. The settled D solves the load line of the load, the follower and the
pair, and a miss of either bound stops the sizing with the corner, supply and HS that missed. C_REF is the
smallest square MIM that keeps REF's droop under its limit.

    t_f = (R_f + R_up) (C_f + C_in + C_body / 2 + wiring) ln 2 >= filter_margin * vboot / SR

C_f is two 7.1 um square MIM capacitors in series, and R_f is the shortest res_high_po for which the set side's t_f, with no
pull-up resistance R_up and no wiring, meets 1.5 ns at every corner. C_in is the latch input that the side
drives (the NOR2 on S, the NOR3 on R), and C_body the body of R_f.

### Stage models

The stage models give what the receiver's stage bench measures, between half-swing crossings:

| figure | from | to | model |
|---|---|---|---|
| t_LS | SET | the accepting NOR's output OK | D and OK integrated together |
| t_f | OK | the filter node S (R on the reset side) | the RC of the filter to half swing |
| t_latch | S (R) | Q | QB and Q integrated together (Q alone for a reset) |

t_LS integrates C_D dD/dt, the load and the follower less the pair, together with C_OK dOK/dt, the accepting
NOR's current at (D, OK) from its table less what R_f takes. The pair's current follows SET's ramp through its
gate table, so a slow SET edge counts. At HS = 5 V the pair starts at Vds = 10 V, where its body current makes D
fall about three times as fast as at HS = 0. t_f counts the accepting NOR's pull-up at the settled D in series
with R_f, the latch input, half of R_f's body and the wiring. t_latch integrates QB through the NOR2 driven by
the exponential on S, and Q through the NOR3 driven by QB, from the gates' tables. The NOR3's two inner nodes
hang below Q on conducting pfets and rise with it, so they count whole while Q rises. An inner node between two
conducting pfets moves half as far as the output, so the NOR2's inner node counts half while QB falls, and the
NOR3's inner node next to Q counts half while Q falls. The HO buffer behind the latch takes Q's edge, as the
10-90 % edge of a ramp with Q's slope at half swing.

SET's edge in the design comes from the logic facts, which time it with the pair's drain held at a DC source.
Behind the edge gates the pair's gate-drain capacitance loads SET while D falls, so SET is slower and has a long
tail, and t_LS at HS = 5 V comes out about 20 % short there (design review M2). On the receiver bench's linear
ramp the model holds within 6.1 %.

Two sets of figures are kept. The predictions of the schematic (sizing.json, receiver_predicted) have no wiring
and SET on the receiver bench's 0.2 ns ramp. The figures that the pulse width covers (predriver/sizing/pulse.py)
have the [pulse] wiring allowance on every floating net and SET's edge from the edge gates.

| quantity | lidar_pulse |
|---|---|
| pair W / L | 4 / 0.6 um |
| R_L | res_high_po 0.35 x 18 um (18.9 kOhm at tt_27) |
| follower W / L | 8 / 0.5 um |
| diodes, bias | 2 / 0.5 um each, fifteen pfets 0.42 / 4 um in series |
| C_REF | MIM 10 x 10 um, REF's droop 0.06 to 0.08 V |
| REF - HS | 1.39 V (ff_125) to 2.11 V (ss_m40) at the nominal supply |
| R_f, C_f | res_high_po 0.35 x 50 um (50.7 kOhm), two MIMs 7.1 x 7.1 um in series (52.6 fF) at tt_27 |
| hold MIM on each accepting NOR's inner node | 6.1 x 6.1 um to HB (78 fF at tt_27) |
| R_L C_D, R_L C_g at tt_27 | 0.64 ns, 0.09 ns |
| HB - D predicted, settled to drooped | 3.96 to 4.65 V (nominal supply), 3.13 to 4.09 V (low supply) |

tests/test_sizing_receiver.py finds by bisection on the committed facts how far the pair can be narrowed before
it no longer swings dV_min: 2.89 um, set by ss_125_low at the low supply (the pair facts are now measured
at its own width).

### The R_L C window

The plan puts the lower bound of the window on R_L C_D. Only C_g, the part of C_D tied to GND, is dragged by
an HS ramp: the clamps and the filter's gates sit in the deep n-well and move with HS. The common-mode drop of
a ramp is therefore SR R_L C_g (1 - exp(-t_ramp / R_L C_D)), which stays at 0.31 to 0.42 V at 5 V/ns (R_L C_g of
0.09 ns at tt_27) against blocking depths of 1.02 to 1.38 V. At any rate it stays near vboot C_g / C_D (about 0.5 V on the
schematic). A run at 300 V/ns outside the study dropped D by 0.49 to 0.56 V over the corners, up to 14 %
above it.
Meeting R_L C_g >= 0.42 ns would take R_L C_D near 3 ns, four times the bound that the mismatch budget sets, so
the window is empty and the sizing keeps the upper bound. No ramp on the schematic reaches the blocking depth,
so the filter blanks nothing. Capacitance from D to GND is not added to make the filter carry the slew rows,
because it weakens the design.

## Slew immunity

Two properties hold HO through HS ramps. A ramp drags both D nodes by the same amount, and the blocking inverters
switch at a shallower depth than the accepting NORs, so a common-mode drop of any depth blocks both NORs before
either accepts. A difference between the two nodes (unequal C_g, mismatch) must outlast t_f before the latch sees
it. The own bench benches/receiver_common_mode.sp shows the first property at full depth: it pulses SET and RST
together with HO held low and then held high, which pulls both D nodes down at once, and prints lost_states.

The block and the high side are held to HS ramps by three benches, each starting its first HI edge 20 ns after
the supplies, because the front end gives a reset pulse of its own as they come up and passes no edge for about
9 ns. benches/slew.sp (the locked bench, on the block) starts a 5 V ramp at 5 V/ns 1 ns after each of four HI
edges, which is inside the pulse at every corner, in the four combinations of set or reset and rising or falling,
and ramps HS up and down with HO held high, held low and held high again in between. benches/slew_in_pulse.sp (own,
on the high side) starts the same four in-pulse ramps lag after their edges, from 0.5 to 13 ns. That spans the
pulse's start (the front end takes 0.26 to 0.48 ns), the moment the filter would complete (2.8 to 4.5 ns after the
edge over the corners) and the pulse's last third at every corner (from 4.8 ns at ff_125 to 10.4 ns at
ss_125_low_supply). benches/slew_slow.sp (own, on the high side) ramps HS up and then down at 0.3 to 2 V/ns with HO
held high or held low. Each run takes about 3.4 s of one core on the block (slew at ss_125_low_supply).

| row | figure | limit | on the schematic (signoff sim --schematic) |
|---|---|---|---|
| slew_immunity | slew.false_toggles | 0 | 0 at every corner |
| slew_immunity_mc | slew.false_toggles | 0 | 0 in each of 30 samples at tt_27 |
| slew_glitch (stretch) | slew.ho_glitch_v | 1 V | 0.021 V at ss_125_low_supply |
| high_side_slew_in_pulse | slew_in_pulse.wrong_states | 0 | 0 at every corner and lag |
| high_side_slew_slow_ramps | slew_slow.false_toggles | 0 | 0 at every corner, rate and state |
| high_side_slew_slow_ramps_mc | slew_slow.false_toggles | 0 | 0 in each of 30 samples at tt_27, every rate and state |

The layout adds capacitance to GND on each D node (the pair's drain wire into the deep n-well, a load body over
GND). The sizing (predriver/sizing/level_shift.py, ground_budget) gives the layout two budgets, from the ramp's
drop above with the schematic's devices as the base, at every corner and both supplies of a 5 V ramp at 5 V/ns:

| budget (build/NAME/sizing.json, ground_budget_f) | meaning | lidar_pulse |
|---|---|---|
| both_nodes | capacitance added on both nodes before the drop reaches the blocking depth, so no ramp blanks the filter | 11.5 fF (ss_125, low supply) |
| one_node | capacitance added on one node alone before its drop reaches the accepting depth, so no imbalance can pass a set or reset, whatever C_f holds off | 32.1 fF (ss_125, low supply) |

Both are on the safe side of the stress study (doc/lidar_pulse/slew_study.md, `python -m predriver.slew_study
lidar_pulse`, outside CI), which adds capacitance to GND on the D nodes of a copy of the receiver netlist. There a
5 V/ns ramp first took a blocking output past mid-rail with 21.1 to 33.6 fF added on both nodes (tt_125 and
ff_125 at the low supply the least), about 1.5 times the sizing's onset, because the weak blocking inverter needs a
deeper drop in 1 ns than its DC depth. With 2, 3 and 4 times the schematic's C_g no ramp of 1 to 100 V/ns blanked
either side, and the pulse width covers the sizing's blanking at every corner. With up to 400 fF on both nodes no
ramp toggled HO, with or without C_f, and with nothing added no rate up to 300 V/ns toggled HO.

C_f buys imbalance. HO first toggled with 182 to 221 fF on one node with C_f (the least at ff_125, a false set on a
rising ramp) and with 68 to 79 fF without it (the least at ss_125), about 2.7 times as much. Falling ramps toggled
nothing up to 400 fF. The one_node budget keeps the layout under both.

The fault filter_cap_removed is not written. With the filter capacitors left out of a copy of the cells, the
slew, slew_in_pulse and slew_slow benches give no false toggle and no wrong state at any of the nine corners
(signoff sim --schematic on that copy), because at 5 V/ns nothing but an imbalance of tens of fF, which no
schematic holds, reaches the accepting depth. It stays on signoff/pending with these runs as its analysis.

The stress study also ran the draws of the filter's common-mode path. Without a blocking pfet (MBSP or MBRP) the
blocking output can't rise, so SET and RST together pass both sides and HO loses its state at every corner; the
row receiver_common_mode fails under each (tests/test_receiver_bench.py). With a blocking pfet a quarter wide
(1 um) HO kept its state under SET and RST together and under 400 fF on both nodes, and the one-node imbalance at
first toggle moved by 3 % at most (198 against 201 fF at tt_27), so the device is harmless at that width. D then came within 0.17 V of HS at
ff_125 against 0.35 V, still short of the clamp. Without
a D clamp nfet (MCLS or MCLR) nothing changed: the limiter's follower held D at least 0.34 V above HS in the
study's runs of that fault (set pulses with 5 V/ns ramps inside, SET and RST together), so the clamp never
conducts there. It stays for the laid-out cell, where a D node carries more C_g
than the schematic.

## Benches and rows

benches/receiver.sp drives a set pulse at 10 ns and a reset pulse half a period later, each 8 ns wide with
0.2 ns edges, and holds RST high through the operating point, because the latch has no power-up reset in a
bench that starts with HB - HS applied. It prints delay_on_ns, delay_off_ns, rise_ns and fall_ns, and the
level shifter's swing over the whole run: HB - D of each D node (swing_set_v, swing_reset_v), the larger of the two
(swing_v) and the least D - HS of either node (d_above_hs_v). No row reads the swing yet.
benches/receiver_stages.sp, the tool's own, includes it and adds the stage times t_accept_ns, t_filter_ns and t_latch_ns of
the set path and the same three of the reset path (t_accept_reset_ns and so on). benches/receiver_slew.sp ramps HS at {slew} V/ns with HO
held high and held low, and starts a rising ramp 0.5 ns into a set pulse and a falling ramp 0.5 ns into a
reset pulse. It prints false_toggles and ho_glitch_v. Every measure prints a failing figure when its edge never
comes.

| row | figure | limit | worst on the schematic (signoff sim, --schematic) |
|---|---|---|---|
| receiver_delay_on | receiver.delay_on_ns | 8 ns | 6.11 ns at ss_125_low_supply, HS = 0 V |
| receiver_delay_off | receiver.delay_off_ns | 8 ns | 6.66 ns at ss_125_low_supply, HS = 0 V |
| receiver_rise | receiver.rise_ns | 4 ns | 2.81 ns at ss_125_low_supply, HS = 0 V |
| receiver_fall | receiver.fall_ns | 4 ns | 2.79 ns at ss_125_low_supply, HS = 0 V |
| receiver_slew_immunity | receiver_slew.false_toggles | 0 | 0 at every corner |
| receiver_common_mode | receiver_common_mode.lost_states | 0 | 0 at every corner |

The 8 ns delay share leaves 7 ns of the block's 15 ns for the input stage and the pulse generator. The rows run
at the nine corners (the locked seven, the project's ss_125_low and ss_125_low_supply) and at HS = 0 and 5 V. The receiver has no
layout yet, so signoff judges the schematic in each row's item ROW/schematic, and the main items stand on
signoff/pending under the locked row lidar_pulse:spec:receiver_* until the receiver is laid out.

The device-voltage check (predriver/checks/device_voltages.py, `make check-voltages-lidar_pulse`) runs the
receiver, receiver_slew and high_side benches and the block's switching, slew, idle and startup benches on the
schematic at the eight corners of the configuration, and holds every device's largest gate, drain and junction
voltages against the kit's ratings. A clamp's forward figure is reported apart, not judged, in the runs whose
bench ramps the clamp's own rail (HS and HB in the slew benches, HB and VCC in the startup bench). An entry of
signoff/pending may end in "in BENCH" to let an excess stand for one bench alone. An entry under a row of one
configuration (NAME:CHECK:ITEM, NAME a glob) covers that configuration alone, and one under the project's own rows
(unbuilt:...) covers every configuration. It runs in `make test`
(88 runs, doc/lidar_pulse/device_voltages.md).

## Predictions

doc/lidar_pulse/receiver_predictions.md sets each predicted figure beside the tool's own schematic run
(`make predict-lidar_pulse`) at every corner, both supplies and both HS values. In that run every stage time
comes within 8 % (t_LS 6.1 %, t_f 6.5 % and 7.9 % on the reset side, t_latch 5.7 % and 5.2 %), the delays
within 3 % and the edges within 5 %. The models err short on t_f, by 3 to 8 %, which the wiring allowance
in the pulse sizing covers. Before the stage models, t_LS at HS = 5 V was predicted up to 76 % short and t_latch
up to 80 % short.

## Planted fault

ls_narrowed (tests/faults/ls_narrowed.patch) makes the netlister write the pair 1 um wide. A width sweep on the
receiver bench at HS = 0 V (1, 1.2, 1.4, 1.6 and 2 um at tt_125, ss_m40, ss_125 and ss_125_low) first missed the
set between 1.6 and 2 um at ss_m40 and ss_125_low, and at 1 um the set is missed at all four, so
receiver_delay_on/schematic fails. The patch is on the netlister, not on the
sizing, because the pulse generator's sizing refuses a pair whose swing never reaches the switching depth.
