* common-mode bench: SET and RST pulsed together with HO held low, then held high, so both D nodes fall at once
* the configuration's deck in benches/NAME/receiver_common_mode.sp instantiates its cell as XDUT SET RST HO HB HS 0
.param hs = 0
.param tp = 8n
VHS HS 0 {hs}
VHB HB HS {vboot}
* RST is held high through the operating point, as in the receiver bench; the set at 40 ns brings HO high for the
* second common-mode pulse
VSET SET 0 pwl(0 0 10n 0 10.2n {vdd} {10.2n + tp} {vdd} {10.4n + tp} 0
+ 40n 0 40.2n {vdd} {40.2n + tp} {vdd} {40.4n + tp} 0
+ 60n 0 60.2n {vdd} {60.2n + tp} {vdd} {60.4n + tp} 0)
VRST RST 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 10n 0 10.2n {vdd} {10.2n + tp} {vdd} {10.4n + tp} 0
+ 60n 0 60.2n {vdd} {60.2n + tp} {vdd} {60.4n + tp} 0)
CL HO HS {cload}
.csparam width = {tp}
.control
if (width le 0) | (width gt 19n)
  echo "Error: receiver_common_mode bench: tp outside the bench's timeline"
  quit 1
end

tran 50p 90n
let vout = v(ho) - v(hs)
let half = 0.5 * (v(hb)[0] - v(hs)[0])

* states read at fixed times, defaulting to the wrong rail
let low_kept = 2 * half
let set_taken = 0
let high_kept = 0
meas tran low_kept find vout at=39.9n
meas tran set_taken find vout at=59.9n
meas tran high_kept find vout at=89.9n

let lost_states = (low_kept gt half) + (set_taken lt half) + (high_kept lt half)
echo "lost_states = $&lost_states"
.endc
