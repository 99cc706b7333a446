* slew bench: HS ramps of 5 V at 5 V/ns inside set and reset pulses, and with HO held high and held low
* the configuration's deck in benches/NAME/slew.sp instantiates its block as XDUT HI LI HO LO VDD VCC HB HS 0
.param slew = 5
.param top = 5
.param lag = 1n
.param ramp = {top / slew * 1n}
* the front end gives a reset pulse of its own as the supplies come up and passes no edge for about 9 ns, so the
* first HI edge comes at 20 ns; the edges are 21 ns apart, past the longest held width (19.4 ns at
* ss_125_low_supply), and each in-pulse ramp starts lag after its edge, inside the pulse at every corner (front end
* 0.26 to 0.48 ns, Tp 6.9 to 15 ns); the held ramps start once HO has settled
VDD VDD 0 pwl(0 0 1n {vdd})
VCC VCC 0 pwl(0 0 1n {vcc})
VHB HB HS pwl(0 0 1n {vboot})
VLI LI 0 0
VHI HI 0 pwl(0 0 20n 0 20.2n {vdd} 41n {vdd} 41.2n 0 62n 0 62.2n {vdd} 83n {vdd} 83.2n 0)
VHS HS 0 pwl(0 0
+ {20n + lag} 0 {20n + lag + ramp} {top}
+ 32n {top} {32n + ramp} 0 36.5n 0 {36.5n + ramp} {top}
+ {41n + lag} {top} {41n + lag + ramp} 0
+ 52.5n 0 {52.5n + ramp} {top} 56n {top} {56n + ramp} 0 59.5n 0 {59.5n + ramp} {top}
+ {62n + lag} {top} {62n + lag + ramp} 0
+ 73.5n 0 {73.5n + ramp} {top} 77.5n {top} {77.5n + ramp} 0
+ {83n + lag} 0 {83n + lag + ramp} {top})
CLH HO HS {cload}
CLL LO 0 {cload}
.csparam ramp_s = {ramp}
.csparam lag_s = {lag}
.csparam swing_h = {vboot}
.control
* every ramp must end before the next one starts
if (ramp_s le 0) | (ramp_s gt 2.4n) | (lag_s lt 0) | (lag_s + ramp_s gt 10n)
  echo "Error: slew bench: slew, top or lag outside the bench's timeline"
  quit 1
end

tran 100p 100n
let vho = v(ho) - v(hs)
let half = 0.5 * swing_h
let off_high = abs(vho - swing_h)
let off_low = abs(vho)

* each in-pulse case read before the held ramps that follow it, defaulting to the wrong rail
let set_rise_end = 0
let rst_fall_end = swing_h
let set_fall_end = 0
let rst_rise_end = swing_h
meas tran set_rise_end find vho at=31.3n
meas tran rst_fall_end find vho at=51.8n
meas tran set_fall_end find vho at=72.8n
meas tran rst_rise_end find vho at=99.9n

* the held windows: the first crossing of mid-rail (time 0 if none) and the excursion from the held rail
let high1_cross = 0
let low_cross = 0
let high2_cross = 0
meas tran high1_cross when vho = $&half cross=1 from=31.5n to=41n
meas tran low_cross when vho = $&half cross=1 from=52n to=62n
meas tran high2_cross when vho = $&half cross=1 from=73n to=83n
let high1_dev = swing_h
let low_dev = swing_h
let high2_dev = swing_h
meas tran high1_dev max off_high from=31.5n to=41n
meas tran low_dev max off_low from=52n to=62n
meas tran high2_dev max off_high from=73n to=83n

let held_toggles = (high1_cross gt 0) + (low_cross gt 0) + (high2_cross gt 0)
let in_pulse_states = (set_rise_end lt half) + (rst_fall_end gt half) + (set_fall_end lt half) + (rst_rise_end gt half)
let false_toggles = held_toggles + in_pulse_states
let ho_glitch_v = high1_dev
if low_dev gt ho_glitch_v
  let ho_glitch_v = low_dev
end
if high2_dev gt ho_glitch_v
  let ho_glitch_v = high2_dev
end
echo "false_toggles = $&false_toggles"
echo "ho_glitch_v = $&ho_glitch_v"
echo "held_toggles = $&held_toggles"
echo "in_pulse_wrong_states = $&in_pulse_states"
.endc
