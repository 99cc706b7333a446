* in-pulse slew bench: 5 V ramps of HS at 5 V/ns that start lag after a HI edge, inside its set or reset pulse
* the configuration's deck in benches/NAME/slew_in_pulse.sp instantiates its high side as XDUT HI HO VDD HB HS 0
.param slew = 5
.param top = 5
.param lag = 1n
.param ramp = {top / slew * 1n}
* a set with a rising ramp, a reset with a falling one, a set with a falling ramp and a reset with a rising one; the
* front end passes no edge for about 9 ns after the supplies come up, so the first HI edge comes at 20 ns, and the
* edges are 21 ns apart; the ramp at 57 ns, with HO held low, brings HS up for the third case
VDD VDD 0 pwl(0 0 1n {vdd})
VHB HB HS pwl(0 0 1n {vboot})
VHI HI 0 pwl(0 0 20n 0 20.2n {vdd} 41n {vdd} 41.2n 0 62n 0 62.2n {vdd} 83n {vdd} 83.2n 0)
VHS HS 0 pwl(0 0
+ {20n + lag} 0 {20n + lag + ramp} {top}
+ {41n + lag} {top} {41n + lag + ramp} 0
+ 57n 0 {57n + ramp} {top}
+ {62n + lag} {top} {62n + lag + ramp} 0
+ {83n + lag} 0 {83n + lag + ramp} {top})
CL HO HS {cload}
.csparam ramp_s = {ramp}
.csparam lag_s = {lag}
.csparam swing_h = {vboot}
.control
* every ramp must end before the next one starts and before the next HI edge
if (ramp_s le 0) | (ramp_s gt 3.9n) | (lag_s lt 0) | (lag_s + ramp_s gt 15n)
  echo "Error: slew_in_pulse bench: slew, top or lag outside the bench's timeline"
  quit 1
end

tran 100p 100n
let vho = v(ho) - v(hs)
let half = 0.5 * swing_h

* each state read before the next HI edge, defaulting to the wrong rail
let set_rise_end = 0
let rst_fall_end = swing_h
let set_fall_end = 0
let rst_rise_end = swing_h
meas tran set_rise_end find vho at=40.9n
meas tran rst_fall_end find vho at=61.9n
meas tran set_fall_end find vho at=82.9n
meas tran rst_rise_end find vho at=99.9n

let wrong_states = (set_rise_end lt half) + (rst_fall_end gt half) + (set_fall_end lt half) + (rst_rise_end gt half)
echo "wrong_states = $&wrong_states"
.endc
