* brownout bench: HO set, HB - HS dips to dip for 2 us with HI held high, then a fresh HI edge
* the configuration's deck in benches/NAME/brownout.sp instantiates its high side as XDUT HI HO VDD HB HS 0
.param hs = 0
.param dip = 1
VHS HS 0 {hs}
VDD VDD 0 pwl(0 0 1n {vdd})
VHB HB HS pwl(0 0 1n {vboot} 100n {vboot} 110n {dip} 2.1u {dip} 2.11u {vboot})
* HI rises once the front end's own reset pulse at power-up has ended, stays high through the dip, then falls
* and rises again, so a fresh set must pass after it
VHI HI 0 pwl(0 0 20n 0 20.2n {vdd} 2.6u {vdd} 2.6002u 0 2.8u 0 2.8002u {vdd})
CLH HO HS {cload}
.csparam dip_v = {dip}
.csparam swing_h = {vboot}
.control
if (dip_v lt 0) | (dip_v gt swing_h)
  echo "Error: brownout bench: dip outside 0 to vboot"
  quit 1
end

tran 1n 3.3u 0 2n
let vho = v(ho) - v(hs)

* set before the dip, reset by the detector after it, set again by the fresh edge
meas tran ho_before_v find vho at=90n
meas tran ho_after_dip_v find vho at=2.5u
meas tran ho_fresh_set_v find vho at=3.2u
let lost_sets = 0
if ho_before_v lt 0.9 * swing_h
  let lost_sets = lost_sets + 1
end
if ho_fresh_set_v lt 0.9 * swing_h
  let lost_sets = lost_sets + 1
end

* a set that never came leaves nothing to reset, so it reads as the full swing
let ho_reset_v = ho_after_dip_v
if lost_sets gt 0
  let ho_reset_v = swing_h
end
echo "ho_reset_v = $&ho_reset_v"
echo "ho_after_dip_v = $&ho_after_dip_v"
echo "ho_before_v = $&ho_before_v"
echo "ho_fresh_set_v = $&ho_fresh_set_v"
echo "lost_sets = $&lost_sets"
.endc
