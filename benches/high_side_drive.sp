* drive of the high-side benches: HI at freq, one 20 ns pulse, then pulses of 1, 2, 3 and 5 ns
.param hs = 0
VDD VDD 0 {vdd}
VHS HS 0 {hs}
VHB HB HS {vboot}
* HI starts high and falls at 1 ns, so that a reset comes first: with HB - HS applied at t = 0 the
* latch's operating point can be metastable
VHI HI 0 pwl(0 {vdd} 1n {vdd} 1.2n 0
+ 18n 0 18.2n {vdd} {18n + 0.5 / freq} {vdd} {18.2n + 0.5 / freq} 0
+ 86n 0 86.2n {vdd} 106n {vdd} 106.2n 0
+ 124n 0 124.2n {vdd} 125n {vdd} 125.2n 0
+ 155n 0 155.2n {vdd} 157n {vdd} 157.2n 0
+ 186n 0 186.2n {vdd} 189n {vdd} 189.2n 0
+ 217n 0 217.2n {vdd} 222n {vdd} 222.2n 0)
CL HO HS {cload}
.csparam half_period = {0.5 / freq}
