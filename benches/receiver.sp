* receiver bench: a set and a reset pulse through the floating receiver, cload on HO
* the configuration's deck in benches/NAME/receiver.sp instantiates its cell as XDUT SET RST HO HB HS 0
.param hs = 0
.param tp = 8n
VHS HS 0 {hs}
VHB HB HS {vboot}
VSET SET 0 pulse(0 {vdd} 10n 0.2n 0.2n {tp} 1u)
* RST is held high through the operating point and the first ns, because with HB - HS
* applied at t = 0 the latch has no power-up reset and its operating point can be metastable
VRST RST 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 {10n + 0.5 / freq} 0 {10.2n + 0.5 / freq} {vdd}
+ {10.2n + 0.5 / freq + tp} {vdd} {10.4n + 0.5 / freq + tp} 0)
CL HO HS {cload}
.csparam rst_at = {10n + 0.5 / freq}
.csparam width = {tp}
.control
* the timeline holds freq from 5.6 to 25 MHz, and a pulse that ends before the other begins
if (rst_at lt 30n) | (rst_at gt 100n) | (width le 0) | (width gt rst_at - 10.4n)
  echo "Error: receiver bench: freq or tp outside the bench's timeline"
  quit 1
end

tran 20p 120n
let vout = v(ho) - v(hs)
let swing = v(hb) - v(hs)
let half = 0.5 * swing[0]
let lo = 0.1 * swing[0]
let hi = 0.9 * swing[0]
let half_in = 0.5 * vecmax(v(set))

* pulse edges, defaulting to their places at 10 MHz
let t_set = 10.1n
let t_rst = 60.1n
meas tran t_set when v(set) = $&half_in rise=1 from=5n to=30n
meas tran t_rst when v(rst) = $&half_in rise=1 from=25n to=105n

* a missing edge keeps its window's end, so its row fails
let t_on = t_rst
let t_r10 = t_set
let t_r90 = t_rst
let t_off = 120n
let t_f90 = t_rst
let t_f10 = 120n
meas tran t_on when vout = $&half rise=1 from=$&t_set to=$&t_rst
meas tran t_r10 when vout = $&lo rise=1 from=$&t_set to=$&t_rst
meas tran t_r90 when vout = $&hi rise=1 from=$&t_set to=$&t_rst
meas tran t_off when vout = $&half fall=1 from=$&t_rst to=120n
meas tran t_f90 when vout = $&hi fall=1 from=$&t_rst to=120n
meas tran t_f10 when vout = $&lo fall=1 from=$&t_rst to=120n

let delay_on_ns = (t_on - t_set) * 1e9
let delay_off_ns = (t_off - t_rst) * 1e9
let rise_ns = (t_r90 - t_r10) * 1e9
let fall_ns = (t_f10 - t_f90) * 1e9
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"

* level-shift swing of each D node over the whole run
let swing_set_v = vecmax(v(hb) - v(xdut.ds))
let swing_reset_v = vecmax(v(hb) - v(xdut.dr))
let swing_v = swing_set_v
if swing_reset_v gt swing_v
  let swing_v = swing_reset_v
end
let d_above_hs_v = vecmin(v(xdut.ds) - v(hs))
let above_reset = vecmin(v(xdut.dr) - v(hs))
if above_reset lt d_above_hs_v
  let d_above_hs_v = above_reset
end
echo "swing_set_v = $&swing_set_v"
echo "swing_reset_v = $&swing_reset_v"
echo "swing_v = $&swing_v"
echo "d_above_hs_v = $&d_above_hs_v"
.endc
