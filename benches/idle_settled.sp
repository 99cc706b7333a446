* settled idle current: HI and LI held high, then low, each for about 2.5 us, the current of VCC and of HB apart
* the configuration's deck instantiates its block as XDUT HI LI HO LO VDD VCC HB HS 0
.param hs = 0
VHS HS 0 {hs}
VDD VDD 0 pwl(0 0 1n {vdd})
VCC VCC 0 pwl(0 0 1n {vcc})
VHB HB HS pwl(0 0 1n {vboot})
VHI HI 0 pwl(0 0 10n 0 10.2n {vdd} 2.5u {vdd} 2.5002u 0)
VLI LI 0 pwl(0 0 10n 0 10.2n {vdd} 2.5u {vdd} 2.5002u 0)
CLH HO HS {cload}
CLL LO 0 {cload}
.control
tran 1n 5u
let vcc_ua = -i(vcc) * 1e6
let hb_ua = -i(vhb) * 1e6
meas tran vcc_high_ua avg vcc_ua from=2.4u to=2.5u
meas tran hb_high_ua avg hb_ua from=2.4u to=2.5u
meas tran vcc_low_ua avg vcc_ua from=4.9u to=5u
meas tran hb_low_ua avg hb_ua from=4.9u to=5u
let high_ua = vcc_high_ua + hb_high_ua
let low_ua = vcc_low_ua + hb_low_ua
echo "high_ua = $&high_ua"
echo "low_ua = $&low_ua"
echo "vcc_high_ua = $&vcc_high_ua"
echo "hb_high_ua = $&hb_high_ua"
echo "vcc_low_ua = $&vcc_low_ua"
echo "hb_low_ua = $&hb_low_ua"
.endc
