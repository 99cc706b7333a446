* slew stress bench: one HS ramp with HO held, optionally inside a set or reset pulse or both
* the study's deck instantiates the receiver as XDUT SET RST HO HB HS 0; the added C sits in its netlist copy
.param slew = 5
.param height = 5
.param fall = 0
.param start = 30n
.param held = 1
.param pset = 0
.param prst = 0
.param pulse_at = 12n
.param pulse_width = 8n
.param v_accept = 2.2
.param tstep = 20p
.param settle = 25n
.param cgs = 0
.param cgr = 0
.param ramp = {height / slew * 1n}
.param stop = {start + ramp + settle}

* HO is preset through the operating point and the first 8 ns, as benches/receiver.sp does it
VHS HS 0 pwl(0 {fall * height} {start} {fall * height} {start + ramp} {(1 - fall) * height})
VHB HB HS {vboot}
VSET SET 0 pwl(0 {held * vdd} 8n {held * vdd} 8.2n 0 {pulse_at} 0 {pulse_at + 0.2n} {pset * vdd}
+ {pulse_at + pulse_width} {pset * vdd} {pulse_at + pulse_width + 0.2n} 0)
VRST RST 0 pwl(0 {(1 - held) * vdd} 8n {(1 - held) * vdd} 8.2n 0 {pulse_at} 0 {pulse_at + 0.2n} {prst * vdd}
+ {pulse_at + pulse_width} {prst * vdd} {pulse_at + pulse_width + 0.2n} 0)
CL HO HS {cload}

.csparam tstep = {tstep}
.csparam stop = {stop}
.csparam last = {stop - 0.5n}
.csparam ramp = {ramp}
.csparam start = {start}
.csparam held = {held}
.csparam pulse_at = {pulse_at}
.csparam pulse_end = {pulse_at + pulse_width}
.csparam v_accept = {v_accept}
.control
* the step must resolve the ramp, and every pulse must lie between the preset and the end
if (ramp le 0) | (tstep le 0) | (tstep gt 0.1 * ramp) | (start lt 12n) | (pulse_at lt 10n) | (pulse_end gt stop - 5n)
  echo "Error: slew_stress bench: slew, height, tstep, start or pulse outside the bench's timeline"
  quit 1
end

tran $&tstep $&stop 0 $&tstep
let vout = v(ho) - v(hs)
let rail = v(hb)[0] - v(hs)[0]
let half = 0.5 * rail
let lower = v(xdut.ds) - 0.5 * (v(xdut.ds) - v(xdut.dr) + abs(v(xdut.ds) - v(xdut.dr)))
let blocking = 0.5 * (v(xdut.xpf.bs) + v(xdut.xpf.br) + abs(v(xdut.xpf.bs) - v(xdut.xpf.br))) - v(hs)
let drop = v(hb) - lower
let set_drop = v(hb) - v(xdut.ds)
let d_above_hs = lower - v(hs)
let blocked = blocking gt half
let short = set_drop lt v_accept

* levels, each over a window that always exists
meas tran drop_v max drop from=$&start to=$&last
meas tran block_v max blocking from=$&start to=$&last
meas tran d_least_v min d_above_hs from=10n to=$&last
meas tran ho_pre_v find vout at=$&start
meas tran ho_end_v find vout at=$&last

* times past a threshold; one still past it at the window's end gives 1000 ns
meas tran blank_s integ blocked from=$&start to=$&last
meas tran short_s integ short from=$&start to=$&pulse_end
meas tran blocked_end find blocked at=$&last
meas tran short_end find short at=$&pulse_end
let blanking_ns = 1e9 * blank_s + 1000 * (blocked_end gt 0.5)
let short_ns = 1e9 * short_s + 1000 * (short_end gt 0.5)

* a crossing of HO, or an end on the other rail than the preset, counts as a toggle
let t_cross = 0
meas tran t_cross when vout = $&half cross=1 from=1n to=$&last
let ends_wrong = ((held gt 0.5) * (ho_end_v lt half) + (held lt 0.5) * (ho_end_v gt half)) gt 0
let toggled = ((t_cross gt 0) + ends_wrong) gt 0
echo "drop_v = $&drop_v"
echo "block_v = $&block_v"
echo "d_least_v = $&d_least_v"
echo "ho_pre_v = $&ho_pre_v"
echo "ho_end_v = $&ho_end_v"
echo "blanking_ns = $&blanking_ns"
echo "short_ns = $&short_ns"
echo "toggled = $&toggled"
.endc
