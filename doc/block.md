# Whole block at rest and at power-up

predriver_NAME joins the high side (doc/high_side.md) and the low side (doc/low_side.md). At rest only the bias
and detector stacks draw current. At power-up the under-voltage detector on HB - HS holds the latch reset, and HO
starts low. LO starts low when VDD is up before VCC rises. When VCC rises before VDD or together with it, the
level-up's hold is slower than the ramp, and LO rises toward VCC during the ramp before it settles low.

| cell | ports | contents |
|---|---|---|
| predriver_NAME | HI LI HO LO VDD VCC HB HS GND | high_side_NAME, low_side_NAME |

## Static current

Four stacks of long g5v0d10v5 devices carry the block's static current. Each is drawn as 0.42/4 um devices in
series. A 20 um channel under a supply ramp of 1 to 10 ns drives the inner nodes of a stack to tens of volts in
the kit's quasi-static model (design review B6), and five 4 um devices in series carry the same DC current
within 2 % (three 0.42/20 um pfets against fifteen 0.42/4 um pfets, 5 V across, gates at 0, at tt_27, ss_125,
ss_m40, ff_m40 and ff_125).

| stack | cell | devices | supply |
|---|---|---|---|
| detector sink | rs_latch_NAME | 40 nfets, gates at HB | HB |
| detector load | rs_latch_NAME | 15 pfets, gates at HS | HB |
| limiter bias | level_shifter_NAME | 15 pfets, gates at HS | HB |
| absent-VDD load | low_side_NAME | 15 pfets, gates at GND | VCC |

## Idle bench

benches/idle.sp raises VDD, VCC and HB - HS from 0 in the first ns with HI and LI low, raises both inputs at
10 ns and drops them at 35 ns, and reads the current that VCC and HB - HS deliver, averaged over the last 4 ns
of each state (31 to 35 ns and 56 to 60 ns). Each read comes 21 ns after its edge, once the pulse (up to 17 ns at
ss_125_low_supply with the D node's recovery) has ended. idle_ua is the larger state. Where HO - HS or LO is
more than 10 % of its swing from the rail that the inputs ask for in either window, idle_ua is 1000 uA, so a
block that stops switching fails the row. The transient is 60 ns at a 100 ps step and takes about 4 s of one
core.

The swing limiter's reference and the stacks settle for about 150 ns after power-up and after each pulse, which
is longer than the bench. The idle study (`python -m predriver.idle_study lidar_pulse`, outside CI,
doc/lidar_pulse/idle_study.md) runs benches/idle_settled.sp, which holds each state for 2.5 us, beside the idle
bench at every corner and both HS values. The settled current is 3.1 to 8.2 uA (ss_125_low_supply to ff_m40),
of which VCC carries 0.8 to 1.9 uA, and it is the same in both states within 0.03 uA. The bench reads 3.2 to
7.5 uA more than the settled current and never less, so its figure bounds the static current.

| corner | idle_ua (uA), HS = 0 / 5 V | settled (uA), HS = 0 |
|---|---|---|
| tt_27 | 9.93 / 9.93 | 5.69 |
| tt_m40 | 10.57 / 10.60 | 7.34 |
| tt_125 | 9.63 / 9.66 | 4.42 |
| ss_m40 | 9.74 / 9.76 | 6.50 |
| ss_125 | 10.54 / 10.56 | 3.90 |
| ff_m40 | 11.57 / 11.60 | 8.21 |
| ff_125 | 9.74 / 9.79 | 4.98 |
| ss_125_low | 8.78 / 8.84 | 3.90 |
| ss_125_low_supply | 10.59 / 10.57 | 3.11 |

The idle figures are from `signoff sim signoff/lidar_pulse.toml idle --schematic` (row idle_current, limit
20 uA, worst 11.60 uA at ff_m40 and HS = 5 V).

## Startup bench

benches/startup.sp holds HS at 0 and ramps HB - HS and VCC together, with HI and LI low except where stated.

| time | VDD | HB - HS and VCC | HI | read at |
|---|---|---|---|---|
| 0 to 5 us | up in 1 ns | 0, then up in 10 ns at 100 ns | low | 4.9 us |
| 5 to 10 us | up | down in 10 ns, up in 10 ns at 6 us | high from 6.012 to 6.5 us | 6.49 us (late set), 9.9 us |
| 10 to 30 us | down at 10 us | down at 10 us, up in 10 us from 12 to 22 us | low | 29.9 us |
| 30 to 40 us | up in 10 ns at 30 us | up | low | 39.9 us |

VDD comes up first, so the front end's own reset pulse at power-up (design review B7) has ended before HB - HS
rises, and the latch starts reset through its detector alone. The detector releases at 1.85 to 2.87 V of HB - HS
with 0.17 to 0.22 V of hysteresis, within 11 mV of the sizing's prediction at the nine corners (doc/receiver.md,
doc/lidar_pulse/uv_detector.md). In the third phase VDD is absent while VCC ramps. The level-up's nodes still hold
their state from the earlier phases, and this phase is therefore not a cold start. LO is read only once it has
settled. ho_settled_v and lo_settled_v are the highest of the four reads of HO - HS and of LO. ho_late_set_v is
HO - HS just before HI falls, after a set that comes 2 ns after a 10 ns ramp of HB - HS (design review L4). The
transient is 40 us at a 10 ns maximum step. A source that drives nothing puts time points 0.5 ns apart over each
fast edge and the 30 ns after it, because the latch takes its state during the edge: with the detector tied off,
the 10 ns step alone gave a set HO at tt_125 and a 1 ns step at four corners, where 0.25 ns steps and these time
points give none. A run takes 12 s of one core at ss_125_low_supply.

`signoff sim signoff/lidar_pulse.toml startup --schematic` at the nine corners:

| row | limit | worst | where |
|---|---|---|---|
| startup_state | 0.5 V | 0.27 uV | ss_125_low |
| low_side_startup_state | 0.5 V | 0.19 uV | ff_125 |

The late set is taken at every corner (ho_late_set_v equals vboot), so an edge passes 2 ns after HB - HS has
ramped up in 10 ns.

The latch starts reset even without its detector, so these rows don't show the detector's work. The brownout
bench does, and at 125 C a dip of HB - HS to 1 V or less leaves HO set (doc/receiver.md, section Brownout;
design review B10).
