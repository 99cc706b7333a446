* slow-ramp slew bench: an HS ramp of 5 V at slew up, then one down, with HO held high (held = 1) or low (held = 0)
* the configuration's deck in benches/NAME/slew_slow.sp instantiates its high side as XDUT HI HO VDD HB HS 0
.param slew = 1
.param top = 5
.param held = 1
.param ramp = {top / slew * 1n}
* the first HI edge comes 20 ns after the supplies, once the front end passes edges; with held = 0 HI falls again at
* 41 ns, and the ramps start once HO has settled
VDD VDD 0 pwl(0 0 1n {vdd})
VHB HB HS pwl(0 0 1n {vboot})
VHI HI 0 pwl(0 0 20n 0 20.2n {vdd} 41n {vdd} 41.2n {held * vdd})
VHS HS 0 pwl(0 0 52n 0 {52n + ramp} {top} 70n {top} {70n + ramp} 0)
CL HO HS {cload}
.csparam rate = {slew}
.csparam ramp_s = {ramp}
.csparam held_state = {held}
.csparam swing_h = {vboot}
.control
* the slowest ramp, 0.3 V/ns, lasts 16.7 ns; every ramp must end before the next one starts
if (rate le 0) | (ramp_s gt 17.9n) | ((held_state ne 0) & (held_state ne 1))
  echo "Error: slew_slow bench: slew, top or held outside the bench's timeline"
  quit 1
end

tran 100p 90n
let vho = v(ho) - v(hs)
let half = 0.5 * swing_h
let rail = held_state * swing_h
let off_rail = abs(vho - rail)

* the held state at the start and the end, defaulting to the wrong rail
let start_v = swing_h - rail
let end_v = swing_h - rail
meas tran start_v find vho at=51.9n
meas tran end_v find vho at=89.9n

* a window without a crossing keeps time 0
let cross_t = 0
meas tran cross_t when vho = $&half cross=1 from=51.9n to=90n
let ho_glitch_v = swing_h
meas tran ho_glitch_v max off_rail from=51.9n to=90n

let start_wrong = abs((start_v gt half) - held_state)
let end_wrong = abs((end_v gt half) - held_state)
let false_toggles = (((cross_t gt 0) + start_wrong) gt 0) + end_wrong
echo "false_toggles = $&false_toggles"
echo "ho_glitch_v = $&ho_glitch_v"
.endc
