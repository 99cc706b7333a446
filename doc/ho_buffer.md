# HO buffer

The HO buffer drives the external pull-up stage from the RS latch's output. It is a tapered chain of g5v0d10v5 inverters between HB and HS, placed in a deep n-well that floats with HS, and its output follows its input (an even number of inversions). Its ports are IN, OUT, HB, HS and GND, where GND ties only the substrate ring. Each configuration has its own cell, ho_buffer_NAME, in cells/NAME/. The predictions beside simulations of each configuration are generated into doc/NAME/ho_buffer_predictions.md.

## Sizing

The HO buffer is a chain of inverters built from g5v0d10v5 devices and powered from HB and HS. The final stage is sized for the HO edge limit into cload, and a taper sized by logical effort drives it from the first stage, whose nfet width is set in the configuration. Every width follows from the equations below and from device facts measured with ngspice at each corner of the specification. The functions are in predriver/sizing/buffer.py and predriver/facts/buffer.py.

| input | lidar_pulse | source |
|---|---|---|
| cload | 10 pF | load.cload |
| vboot (HB - HS) | 5 V | supplies.vboot |
| t_edge | 4 ns | ho_rise max of the specification |
| margin | 1.5 | margins.edge |
| L | 0.5 um | buffer.l |
| first_wn | 1 um | buffer.first_wn |
| finger_max | 5 um | buffer.finger_max |
| input_edge | 0.4 ns | buffer.input_edge |

### Device facts

The facts are given per um of width and are measured once per corner, at the swing vboot and again at the low supply's swing (vboot_low), which the receiver's figures at that supply read.

| fact | unit | quantity |
|---|---|---|
| i_fall_1090, i_rise_1090 | A/um | nfet and pfet current averaged over a 10-90 % output edge |
| i_fall_50, i_rise_50 | A/um | nfet and pfet current averaged from the rail to mid-swing |
| cg_n, cg_p | F/um | gate capacitance over the swing |
| cd_n, cd_p | F/um | drain capacitance over the swing |

One deck per corner measures an nfet and a pfet 10 um wide at the buffer's gate length. Drain and source are drawn with 0.5 um of diffusion beside the gate (AD = W x 0.5 um, PD = W + 1 um). The gate is driven to the full swing vboot, and a DC sweep of the drain in 50 mV steps gives I(Vds) of the nfet and I(Vsd) of the pfet. Each current fact is the constant current that moves a fixed capacitance over the same swing in the same time.

    I' = (V2 - V1) / integral from V1 to V2 of dV / I(V)

For the edge currents Vds runs from 0.1 to 0.9 of the swing, and for the 50 % currents it runs from the full swing down to half. The device is in triode over the upper half of an edge, so a saturation current alone is too high. The design review of the plan found that a saturation-current model came out 35 % fast.

The gate capacitance is the charge drawn by a gate ramped over the swing in 1 ns with drain and source held, divided by the swing. The drain capacitance is the charge drawn by a drain ramped over the swing with the gate off, divided by the swing, and it contains the junction and the gate-drain overlap. Both charges are integrals of source current from 0.5 ns to 3 ns of one transient run.

A current outside 1 uA/um to 2 mA/um or a capacitance outside 0.05 fF/um to 20 fF/um stops the tool, because it points to a broken deck or parse. The facts are cached as one JSON file per corner under build/NAME/devices/buffer/, named by the corner and a digest of the deck, the model files it reads and the ngspice program (predriver/facts/cache.py). A changed swing, length, corner section or model file therefore gives a new name, and the corner is measured again.

### Final stage

The final stage is sized for a step-response edge t_step at the corner that needs the widest device. Here t_in is the 10-90 % edge into the final stage.

    t_step = t_edge / margin - K_SLOPE * t_in

The pfet must move 0.8 vboot (cload + C_self) within t_step, where C_self is the stage's own drain capacitance. With W_n taken as W_p / beta for that load, the pfet width is

    a_p = 0.8 * vboot / (t_step * i_rise_1090)
    W_p = a_p * cload / (1 - a_p * (cd_p + cd_n / beta))

and the nfet is then sized from the fall with W_p fixed.

    a_n = 0.8 * vboot / (t_step * i_fall_1090)
    W_n = a_n * (cload + W_p * cd_p) / (1 - a_n * cd_n)

Each width is the largest over all corners. The ratio beta = i_fall_1090 / i_rise_1090 is taken at the corner with the smallest i_rise_1090, and it also sets W_p / W_n of every taper stage. Where a_p or a_n times the own drain capacitance per um reaches 1, the stage's own drains alone miss the target and sizing stops with SizingError. A t_step of zero or less stops it too.

### Taper

The taper carries the signal from the first stage's input to the final stage's input. Its electrical effort is computed with the capacitances of the first corner of the specification (tt_27), which is taken as typical.

    F = C_final / C_first
    C_first = first_wn * (cg_n + beta * cg_p)
    C_final = W_n * cg_n + W_p * cg_p

The stage count N is the odd integer of at least 1 nearest ln F / ln 4, and a tie goes to the smaller count. Taper stage k (k = 0 to N - 1) has W_n = first_wn * f^k and W_p = beta * first_wn * f^k, with the stage effort

    f = F^(1/N)

N must be odd. The N taper stages and the final stage make N + 1 inversions, an even count, so OUT follows IN at every F. This holds below F = 2 as well, where ln F / ln 4 would round to 0.

Every device is split into the fewest fingers no wider than finger_max. The finger width is rounded to a 0.01 um grid to keep m x W exact in LVS, and it is never below 0.42 um, the least g5v0d10v5 width.

### Input slope and iteration

The edge into the final stage is set by the taper, and the taper depends on the final stage through F. The chain is therefore sized ITERATIONS = 4 times. The first sizing assumes a step input (t_in = 0). Each later sizing uses the slowest edge into the final stage of the chain before, over all corners and both directions of IN. The last chain is the result. The count is fixed, and no convergence test is made.

### Delay and edge predictions

Each stage drives C_L, which is the input capacitance of the next stage (cload for the final stage) plus its own drain capacitance, at the corner in question. Its step response is

    t_50 = 0.5 * vboot * C_L / (W * I_50)
    t_1090 = 0.8 * vboot * C_L / (W * I')

where W, I_50 and I' are those of the pfet for a rising output (i_rise_50, i_rise_1090) and of the nfet for a falling output (i_fall_50, i_fall_1090). The stage's input edge t_in is added as follows.

    delay = t_50 + K_DELAY * 0.5 * t_in
    edge = t_1090 + K_SLOPE * t_in

The output edge of each stage is the input edge of the next, and the first stage sees input_edge. delay_on is the sum of the stage delays for IN rising and delay_off the sum for IN falling. rise and fall are the final stage's output edges. The same chain is predicted at every corner.

### Constants

| name | value | meaning |
|---|---|---|
| K_SLOPE | 0.25 | share of the input 10-90 % edge added to a stage's output edge |
| K_DELAY | 0.5 | weight of half the input edge in a stage's 50 % delay (0.25 of the input edge in all) |
| ITERATIONS | 4 | sizings of the chain |
| MIN_W_UM | 0.42 um | least finger width |
| GRID_UM | 0.01 um | finger width grid |
| W_UM | 10 um | width of the measured devices |
| SD_UM | 0.5 um | diffusion beside the gate in the facts deck |
| STEP_V | 50 mV | DC sweep step |

K_SLOPE and K_DELAY are fixed numbers and are not derived from the device facts.

## Layout

The HO buffer is drawn by `predriver.layout.ho_buffer` from the sizing in `build/NAME/sizing.json` (`make layout-NAME`). Every device is a g5v0d10v5 transistor, and the whole chain is placed in one deep n-well domain that floats with HS.

### Floorplan

The cell has two device rows between two met1 rails. The nfets are placed in the lower row, in the isolated p-well of the deep n-well, bottom-aligned. The pfets are placed in the upper row, in an n-well tied to HB, top-aligned. The gate bars face the band between the rows, so the nfet bars lie above their diffusion and the pfet bars below it. The band is 1.35 um high, which is twice the reach of a gate bar's shapes (npc reaches farthest) plus npc.2. The HS rail runs along the bottom over a p+ tap strip, and the HB rail runs along the top over an n+ tap strip. Both rails and both strips span the whole cell.

Each stage is one column, with its nfet and pfet left-aligned. Fingers run vertically and share diffusion. Source and drain regions alternate from the left, starting with a source. Each region carries a licon column, li1, mcons and a met1 strip 0.29 um wide. Source strips run straight into their rail. Each drain strip goes up through via1 to a met2 bus over its device, and a met2 output riser to the right of the column joins the two buses. The gate bars are contacted to li1 and met1 along their length. Their met1 straps run left to the stage's gate riser, a met1 strip 0.6 um wide that holds two via1 columns. The gate riser of stage k + 1 is placed under the right part of the output riser of stage k and is joined to it through via1. Risers and rails keep 0.30 um from other metal, which is the wide-metal spacing (m1.3ab, m2.3ab) plus 0.02 um.

| pin | layer | shape |
|---|---|---|
| IN | met1 | gate riser left of the first stage |
| OUT | met2 | output riser of the last stage |
| HB | met1 | HB rail |
| HS | met1 | HS rail |
| GND | met1 | bottom side of the p+ substrate ring |

Every pin is labelled in the top cell with a text on purpose 5 and a pin shape on purpose 16 of its metal.

### Deep n-well domain

The deep n-well covers the rails, rows and risers with 1.46 um to spare on every side. That margin is the 0.43 um clearance of the content from the n-well ring plus 1.03 um (nwell.6). An n-well ring is drawn over the whole edge of the deep n-well and leaves an isolated p-well inside for the nfets, whose p+ tap strip is tied to HS. The pfet n-well is stretched to merge with the ring on every side that comes within 2 um of it (nwell.8).

The n-well ring carries a closed n+ tap ring, which is contacted to met1 all round. A met1 strap across the cell ties its top side to the HB rail. hvi covers the deep n-well and the n-well ring. Outside the n-well ring, a closed p+ substrate ring is contacted to met1 all round and carries the GND pin. It is the only GND connection of the cell.

| ring | inner edge (um from the deep n-well edge) | outer edge (um from the deep n-well edge) | rules |
|---|---|---|---|
| n-well | 1.03 inside | 0.40 outside | nwell.6, nwell.5a |
| n+ tap | 0.70 inside | 0.29 inside | difftap.19 on both sides |
| p+ substrate | 0.83 outside | 1.24 outside | difftap.20, 0.43 um from the n-well ring |

Both tap rings are 0.41 um wide, which is one licon with licon.7 on each side.

### Current

The rails, the output risers and the drain buses are sized for a peak current of 20 mA, the final stage's current on HB, HS and OUT. They are held to the RMS current density of 6.1 mA/um for met1 and met2 given in the kit's technology LEF at Tj = 90 C, so the rails are 3.28 um wide. Each earlier stage is given the peak current scaled by its gate width over the final stage's. Its output riser is at least 0.6 um wide, and each bus is at least as high as its device's diffusion. Source and drain strips, contacts and vias are not sized for current, and the 20 mA is a fixed number, not derived from the load.

The generator stops with a message naming the stage and key when the sizing cannot be drawn. Finger widths must lie from 0.42 um (difftap.2) to 10 um on the 0.005 um grid, which keeps every diffusion within the 15 um tap reach of LU.2.1 and LU.3. Finger counts must be whole and the gate length at least 0.5 um (poly.13). The stages must chain from IN to OUT through inner nets that are not ports.

## Faults of the draw

Two kinds of fault from a random draw on the schematic pass every buffer row. Each was run in a copy of the cells
through the block's idle, startup and switching benches (`signoff sim signoff/lidar_pulse.toml BENCH
--schematic` at the nine corners, outside CI), once in the HO buffer alone and once in the ho_buffer cell that
the LO buffer shares.

| fault | effect, HO buffer alone | caught by |
|---|---|---|
| a stage-1 or stage-2 nfet or pfet tied gate to drain | 374 to 2725 uA from HB in one input state | idle_current at every corner and HS value |
| the stage-1 pfet at a quarter of its width | HO's turn-off 0.36 ns later, 7.88 ns at ss_125_low_supply, edges unchanged | harmless: ho_pulse 1.22 ns and delay_mismatch 0.85 ns against 3 ns |

A diode-connected device is a load that the other device of its stage drives in one input state, so the stage
still switches and only the current shows. The stage-1 pfet charges stage 2's gates alone, and stage 4 sets the
edges, so a narrow one delays the turn-off and leaves the edges as they were. With the narrow pfet in the shared
cell LO's turn-off moves by the same 0.38 ns, and the mismatch stays at 0.47 ns.

## Guard-ring check

Parasitic extraction gives R and C only, so nothing in signoff notices a missing guard ring. The guard-ring check reads a GDS layout and passes only when every deep n-well of the flattened top cell is ringed as follows.

1. N-well covers the whole edge of the deep n-well and leaves an isolated p-well inside.
2. A closed n+ tap ring (tap under nsdm) lies within the n-well ring. Its hole holds the deep n-well less the n-well ring, and it is tied to HB.
3. A closed p+ substrate ring (tap under psdm, outside every n-well and deep n-well) has a hole that holds the deep n-well and its n-well ring. It is tied to GND.

A ring is closed when it merges into one polygon with a hole that holds the region it must ring. A ring with a gap has no hole, and shapes that touch only at a corner are not merged. The n-well ring is judged along a band one database unit either side of the deep n-well's edge, and up to three gaps are reported by position.

Connectivity is extracted with `klayout.db.LayoutToNetlist`. It runs from the taps through licon, li1, mcon, met1, via1 and met2, and through any higher via and metal that `tech.py` defines. Diffusion and poly are not conductors here, so a source, a drain or a poly resistor does not tie a ring. A ring is tied to HB (or GND) when its net carries top-cell labels of that one name and no other, so a short between the two rings fails both. A label is a text in the top cell on the label (purpose 5), pin (purpose 16) or drawing layer of li1, met1 or met2, and it names the metal under its origin. Labels in subcells are not read, and names are case-sensitive. When a deep n-well has more than one closed n+ or p+ ring, one correctly tied ring is enough.

Widths, enclosures and spacings are left to the PDK's DRC decks, which signoff runs. The check does not look at the p-well taps, the pfet n-wells, hvi, or the rings' resistance and contact count.

    python -m predriver.checks.guard_ring [--cell NAME] FILE.gds [FILE.gds ...]

`make check-guard-NAME` runs the check on `build/NAME/*.gds`, and `make check-guard` runs it for every configuration. Without `--cell`, a file must have exactly one top cell. Each deep n-well that passes gets one line, each finding gets one line, and every line starts with the file name. The last line is `guard ring: PASS` (exit 0) or `guard ring: FAIL (N findings in M of K files)` (exit 1). A usage error or a call without a file ends in a `guard ring: FAIL (...)` line with exit 2.

| finding | cause |
|---|---|
| no deep n-well (64/18) in cell NAME | the cell has no deep n-well |
| no n-well ring over its edge | no n-well touches the deep n-well's edge |
| n-well ring open at (x0, y0)-(x1, y1) um | a gap in the n-well along the edge |
| n-well covers the whole deep n-well | no isolated p-well is left |
| n+ tap ring missing or open | no closed n+ ring in the n-well ring around the p-well |
| n+ tap ring not tied to HB (its net carries ...) | the ring's net has no HB label, or another label too |
| p+ substrate ring missing or open | no closed p+ ring around the domain |
| p+ ring not tied to GND (its net carries ...) | the ring's net has no GND label, or another label too |
| GDS file not found, not a file, not a GDS file, cannot read GDS | the input can't be read |
| no cells in, several top cells in, no cell named | the cell to check can't be found |
| the check could not run on cell NAME | an error inside the check |

The fault guard_ring_removed (tests/faults/guard_ring_removed.patch) stops the generator from drawing the n-well ring and its n+ tap ring, and signoff expects this check to fail with "no n-well ring over its edge".
