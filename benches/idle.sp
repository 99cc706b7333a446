* idle bench: HI and LI held low, then held high; the static current from VCC plus HB in each state
* the configuration's deck in benches/NAME/idle.sp instantiates its block as XDUT HI LI HO LO VDD VCC HB HS 0
.param hs = 0
VHS HS 0 {hs}
* the supplies come up in the first ns with both inputs low, as in the switching bench, and the front end's own
* reset pulse at power-up ends by 9 ns; the inputs rise at 10 ns and fall at 35 ns, and each state is read over its
* last 4 ns, 21 ns after its edge, once the pulse (up to 17 ns at ss_125_low_supply, its D node's recovery
* included) has passed. The swing limiter's
* reference and the long bias stacks still settle from power-up and from the last pulse for about 150 ns, so each
* figure is an upper bound on the static current.
VDD VDD 0 pwl(0 0 1n {vdd})
VCC VCC 0 pwl(0 0 1n {vcc})
VHB HB HS pwl(0 0 1n {vboot})
VHI HI 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0)
VLI LI 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0)
CLH HO HS {cload}
CLL LO 0 {cload}
.csparam swing_h = {vboot}
.csparam swing_l = {vcc}
.control
tran 100p 60n
let vho = v(ho) - v(hs)
let vlo = v(lo)
* the current that VCC and HB - HS deliver into the block
let supply_ua = (-i(vcc) - i(vhb)) * 1e6

* each state's current averaged over its last 4 ns
meas tran high_ua avg supply_ua from=31n to=35n
meas tran low_ua avg supply_ua from=56n to=60n

* HO and LO in each window: within 10 % of the rail that the inputs ask for
meas tran ho_high_min min vho from=31n to=35n
meas tran lo_high_min min vlo from=31n to=35n
meas tran ho_low_max max vho from=56n to=60n
meas tran lo_low_max max vlo from=56n to=60n
let wrong_states = 0
if ho_low_max gt 0.1 * swing_h
  let wrong_states = wrong_states + 1
end
if lo_low_max gt 0.1 * swing_l
  let wrong_states = wrong_states + 1
end
if ho_high_min lt 0.9 * swing_h
  let wrong_states = wrong_states + 1
end
if lo_high_min lt 0.9 * swing_l
  let wrong_states = wrong_states + 1
end

* the larger state; a block whose outputs do not follow its inputs prints 1000 uA, past any idle limit
let idle_ua = low_ua
if high_ua gt idle_ua
  let idle_ua = high_ua
end
if wrong_states gt 0
  let idle_ua = 1000
end
echo "idle_ua = $&idle_ua"
echo "low_ua = $&low_ua"
echo "high_ua = $&high_ua"
echo "wrong_states = $&wrong_states"
.endc
