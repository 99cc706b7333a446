* receiver slew bench: HS ramps with HO held high, held low, and inside a set and a reset pulse
* the configuration's deck in benches/NAME/receiver_slew.sp instantiates its cell as XDUT SET RST HO HB HS 0
.param slew = 5
.param tp = 8n
.param lag = 0.5n
VHS HS 0 pwl(0 0 20n 0 {20n + vboot / slew * 1n} {vboot} 40n {vboot} {40n + vboot / slew * 1n} 0
+ 80n 0 {80n + vboot / slew * 1n} {vboot} 100n {vboot} {100n + vboot / slew * 1n} 0
+ {120n + lag} 0 {120n + lag + vboot / slew * 1n} {vboot}
+ {160n + lag} {vboot} {160n + lag + vboot / slew * 1n} 0)
VHB HB HS {vboot}
VSET SET 0 pwl(0 0 5n 0 5.2n {vdd} {5.2n + tp} {vdd} {5.4n + tp} 0
+ 120n 0 120.2n {vdd} {120.2n + tp} {vdd} {120.4n + tp} 0)
VRST RST 0 pwl(0 0 60n 0 60.2n {vdd} {60.2n + tp} {vdd} {60.4n + tp} 0
+ 160n 0 160.2n {vdd} {160.2n + tp} {vdd} {160.4n + tp} 0)
CL HO HS {cload}
.csparam ramp = {vboot / slew * 1n}
.csparam width = {tp}
.csparam ramp_lag = {lag}
.control
* every ramp and pulse must end before the next event of the timeline
if (ramp le 0) | (ramp gt 17n) | (width le 0) | (width gt 14n) | (ramp_lag lt 0) | (ramp_lag + ramp gt 25n)
  echo "Error: receiver_slew bench: slew, tp or lag outside the bench's timeline"
  quit 1
end

tran 20p 190n
let vout = v(ho) - v(hs)
let rail = v(hb)[0] - v(hs)[0]
let half = 0.5 * rail
let off_high = abs(vout - rail)
let off_low = abs(vout)

* states read at fixed times, defaulting to the wrong rail
let v_high_start = 0
let v_low_start = rail
let v_set_end = 0
let v_rst_end = rail
meas tran v_high_start find vout at=15n
meas tran v_low_start find vout at=70n
meas tran v_set_end find vout at=150n
meas tran v_rst_end find vout at=190n

* a hold window without a crossing keeps time 0
let t_high_cross = 0
let t_low_cross = 0
meas tran t_high_cross when vout = $&half cross=1 from=15n to=58n
meas tran t_low_cross when vout = $&half cross=1 from=70n to=118n

* glitches from the first ramp on, so that a slow corner's settling edge is not counted
let high_dev = rail
let low_dev = rail
meas tran high_dev max off_high from=20n to=58n
meas tran low_dev max off_low from=80n to=118n

* a window whose output never reached its rail counts as a toggle
let high_toggle = ((t_high_cross gt 0) + (v_high_start lt half)) gt 0
let low_toggle = ((t_low_cross gt 0) + (v_low_start gt half)) gt 0
let false_toggles = high_toggle + low_toggle + (v_set_end lt half) + (v_rst_end gt half)
let ho_glitch_v = 0.5 * (high_dev + low_dev + abs(high_dev - low_dev))
echo "false_toggles = $&false_toggles"
echo "ho_glitch_v = $&ho_glitch_v"
echo "ho_final_set_v = $&v_set_end"
echo "ho_final_rst_v = $&v_rst_end"
.endc
