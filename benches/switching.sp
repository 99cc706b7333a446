* switching bench: HI and LI together at freq, one 20 ns pulse, then pulses of 1, 2, 3 and 5 ns, cload on HO and LO
* the configuration's deck in benches/NAME/switching.sp instantiates its block as XDUT HI LI HO LO VDD VCC HB HS 0
.param hs = 0
VHS HS 0 {hs}
* the supplies come up in the first ns with both inputs low, because with them applied at t = 0 the operating
* point of the hold gate and of the latch can be metastable, and a set or no reset then comes before the first edge
* every edge comes at least 22 ns after the one before, past the longest held width (19.4 ns at ss_125_low_supply);
* the short pulses come 28 ns apart, so one that comes inside a longer hold is swallowed, as the input stage intends
VDD VDD 0 pwl(0 0 1n {vdd})
VCC VCC 0 pwl(0 0 1n {vcc})
VHB HB HS pwl(0 0 1n {vboot})
VHI HI 0 pwl(0 0
+ 22n 0 22.2n {vdd} {22n + 0.5 / freq} {vdd} {22.2n + 0.5 / freq} 0
+ 94n 0 94.2n {vdd} 114n {vdd} 114.2n 0
+ 136n 0 136.2n {vdd} 137n {vdd} 137.2n 0
+ 164n 0 164.2n {vdd} 166n {vdd} 166.2n 0
+ 192n 0 192.2n {vdd} 195n {vdd} 195.2n 0
+ 220n 0 220.2n {vdd} 225n {vdd} 225.2n 0)
VLI LI 0 pwl(0 0
+ 22n 0 22.2n {vdd} {22n + 0.5 / freq} {vdd} {22.2n + 0.5 / freq} 0
+ 94n 0 94.2n {vdd} 114n {vdd} 114.2n 0
+ 136n 0 136.2n {vdd} 137n {vdd} 137.2n 0
+ 164n 0 164.2n {vdd} 166n {vdd} 166.2n 0
+ 192n 0 192.2n {vdd} 195n {vdd} 195.2n 0
+ 220n 0 220.2n {vdd} 225n {vdd} 225.2n 0)
CLH HO HS {cload}
CLL LO 0 {cload}
.csparam half_period = {0.5 / freq}
.csparam swing_h = {vboot}
.csparam swing_l = {vcc}
.control
if (half_period lt 49.9n) | (half_period gt 50.1n)
  echo "Error: switching bench: freq is not 10 MHz, the bench's timeline"
  quit 1
end

tran 100p 250n
let vho = v(ho) - v(hs)
let vlo = v(lo)
let half_h = 0.5 * swing_h
let low_h = 0.1 * swing_h
let high_h = 0.9 * swing_h
let half_l = 0.5 * swing_l
let low_l = 0.1 * swing_l
let high_l = 0.9 * swing_l

* the inputs' edges at 50 %, as the sources draw them
let t_in_on = 22.1n
let t_in_off = 72.1n
let t_pulse_on = 94.1n

* a missing edge keeps its window's end, so its delay is the window and its row fails
let t_ho_on = t_in_off
let t_ho_r10 = t_in_on
let t_ho_r90 = t_in_off
meas tran t_ho_on when vho = $&half_h rise=1 from=$&t_in_on to=$&t_in_off
meas tran t_ho_r10 when vho = $&low_h rise=1 from=$&t_in_on to=$&t_in_off
meas tran t_ho_r90 when vho = $&high_h rise=1 from=$&t_in_on to=$&t_in_off
let t_ho_off = 94n
let t_ho_f90 = t_in_off
let t_ho_f10 = 94n
meas tran t_ho_off when vho = $&half_h fall=1 from=$&t_in_off to=94n
meas tran t_ho_f90 when vho = $&high_h fall=1 from=$&t_in_off to=94n
meas tran t_ho_f10 when vho = $&low_h fall=1 from=$&t_in_off to=94n

let t_lo_on = t_in_off
let t_lo_r10 = t_in_on
let t_lo_r90 = t_in_off
meas tran t_lo_on when vlo = $&half_l rise=1 from=$&t_in_on to=$&t_in_off
meas tran t_lo_r10 when vlo = $&low_l rise=1 from=$&t_in_on to=$&t_in_off
meas tran t_lo_r90 when vlo = $&high_l rise=1 from=$&t_in_on to=$&t_in_off
let t_lo_off = 94n
let t_lo_f90 = t_in_off
let t_lo_f10 = 94n
meas tran t_lo_off when vlo = $&half_l fall=1 from=$&t_in_off to=94n
meas tran t_lo_f90 when vlo = $&high_l fall=1 from=$&t_in_off to=94n
meas tran t_lo_f10 when vlo = $&low_l fall=1 from=$&t_in_off to=94n

* the 20 ns pulses: a missing edge, or a fall before the rise, gives 20 ns of error
let t_hp_rise = 0
let t_hp_fall = 0
meas tran t_hp_rise when vho = $&half_h rise=1 from=$&t_pulse_on to=136n
meas tran t_hp_fall when vho = $&half_h fall=1 from=$&t_pulse_on to=136n
let ho_pulse_error_ns = 20
if (t_hp_rise gt 0) & (t_hp_fall gt t_hp_rise)
  let ho_pulse_error_ns = abs(t_hp_fall - t_hp_rise - 20n) * 1e9
end
let t_lp_rise = 0
let t_lp_fall = 0
meas tran t_lp_rise when vlo = $&half_l rise=1 from=$&t_pulse_on to=136n
meas tran t_lp_fall when vlo = $&half_l fall=1 from=$&t_pulse_on to=136n
let lo_pulse_error_ns = 20
if (t_lp_rise gt 0) & (t_lp_fall gt t_lp_rise)
  let lo_pulse_error_ns = abs(t_lp_fall - t_lp_rise - 20n) * 1e9
end

* the outputs once the inputs have been low for 25 ns after the last short pulse
meas tran ho_after_short_v find vho at=249.9n
meas tran lo_after_short_v find vlo at=249.9n

let ho_delay_on_ns = (t_ho_on - t_in_on) * 1e9
let ho_delay_off_ns = (t_ho_off - t_in_off) * 1e9
let lo_delay_on_ns = (t_lo_on - t_in_on) * 1e9
let lo_delay_off_ns = (t_lo_off - t_in_off) * 1e9
let skew_on_ns = ho_delay_on_ns - lo_delay_on_ns
let skew_off_ns = ho_delay_off_ns - lo_delay_off_ns
let mismatch_ns = abs(skew_on_ns)
if abs(skew_off_ns) gt mismatch_ns
  let mismatch_ns = abs(skew_off_ns)
end
let ho_rise_ns = (t_ho_r90 - t_ho_r10) * 1e9
let ho_fall_ns = (t_ho_f10 - t_ho_f90) * 1e9
let lo_rise_ns = (t_lo_r90 - t_lo_r10) * 1e9
let lo_fall_ns = (t_lo_f10 - t_lo_f90) * 1e9
echo "ho_delay_on_ns = $&ho_delay_on_ns"
echo "ho_delay_off_ns = $&ho_delay_off_ns"
echo "lo_delay_on_ns = $&lo_delay_on_ns"
echo "lo_delay_off_ns = $&lo_delay_off_ns"
echo "ho_rise_ns = $&ho_rise_ns"
echo "ho_fall_ns = $&ho_fall_ns"
echo "lo_rise_ns = $&lo_rise_ns"
echo "lo_fall_ns = $&lo_fall_ns"
echo "skew_on_ns = $&skew_on_ns"
echo "skew_off_ns = $&skew_off_ns"
echo "mismatch_ns = $&mismatch_ns"
echo "ho_pulse_error_ns = $&ho_pulse_error_ns"
echo "lo_pulse_error_ns = $&lo_pulse_error_ns"
echo "ho_after_short_v = $&ho_after_short_v"
echo "lo_after_short_v = $&lo_after_short_v"
.endc
