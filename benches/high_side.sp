* high-side bench: HI to HO through the input stage, pulse generator and floating receiver, cload on HO
* the configuration's deck in benches/NAME/high_side.sp instantiates its cell as XDUT HI HO VDD HB HS 0
.include benches/high_side_drive.sp
.control
* the short pulses sit 40 ns apart, room for two held widths of up to 20 ns
if (half_period lt 30n) | (half_period gt 50n)
  echo "Error: high-side bench: freq outside 10 to 16.7 MHz, the bench's timeline"
  quit 1
end

tran 100p 296n
let vout = v(ho) - v(hs)
let swing = v(hb) - v(hs)
let half = 0.5 * swing[0]
let low_mark = 0.1 * swing[0]
let high_mark = 0.9 * swing[0]

* HI's edges at 50 %, as the source draws them
let t_hi_on = 22.1n
let t_hi_off = 22.1n + half_period
let t_pulse_on = 94.1n

* a missing edge keeps its window's end, so its row fails
let t_on = t_hi_off
let t_r10 = t_hi_on
let t_r90 = t_hi_off
meas tran t_on when vout = $&half rise=1 from=$&t_hi_on to=$&t_hi_off
meas tran t_r10 when vout = $&low_mark rise=1 from=$&t_hi_on to=$&t_hi_off
meas tran t_r90 when vout = $&high_mark rise=1 from=$&t_hi_on to=$&t_hi_off
let t_off = 94n
let t_f90 = t_hi_off
let t_f10 = 94n
meas tran t_off when vout = $&half fall=1 from=$&t_hi_off to=94n
meas tran t_f90 when vout = $&high_mark fall=1 from=$&t_hi_off to=94n
meas tran t_f10 when vout = $&low_mark fall=1 from=$&t_hi_off to=94n

* the 20 ns pulse: a missing edge, or a fall before the rise, gives 20 ns of error
let t_pulse_rise = 0
let t_pulse_fall = 0
meas tran t_pulse_rise when vout = $&half rise=1 from=$&t_pulse_on to=136n
meas tran t_pulse_fall when vout = $&half fall=1 from=$&t_pulse_on to=136n
let pulse_error_ns = 20
if (t_pulse_rise gt 0) & (t_pulse_fall gt t_pulse_rise)
  let pulse_error_ns = abs(t_pulse_fall - t_pulse_rise - 20n) * 1e9
end

* HO just before each next short pulse, and at the end
meas tran v_short1 find vout at=175.5n
meas tran v_short2 find vout at=215.5n
meas tran v_short3 find vout at=255.5n
meas tran v_short4 find vout at=295.5n
let after_short_v = v_short1
if v_short2 gt after_short_v
  let after_short_v = v_short2
end
if v_short3 gt after_short_v
  let after_short_v = v_short3
end
if v_short4 gt after_short_v
  let after_short_v = v_short4
end

let delay_on_ns = (t_on - t_hi_on) * 1e9
let delay_off_ns = (t_off - t_hi_off) * 1e9
let rise_ns = (t_r90 - t_r10) * 1e9
let fall_ns = (t_f10 - t_f90) * 1e9
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "pulse_error_ns = $&pulse_error_ns"
echo "after_short_v = $&after_short_v"
.endc
