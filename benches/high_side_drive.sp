* drive of the high-side benches: HI at freq, one 20 ns pulse, then pulses of 1, 2, 3 and 5 ns
.param hs = 0
VDD VDD 0 {vdd}
VHS HS 0 {hs}
VHB HB HS {vboot}
* HI starts high and falls at 1 ns, so that a reset comes first: with HB - HS applied at t = 0 the
* latch's operating point can be metastable. Each edge comes at least 20 ns, the longest held width the
* sizing allows, after the one before, and the short pulses 40 ns apart, so no level is held back.
VHI HI 0 pwl(0 {vdd} 1n {vdd} 1.2n 0
+ 22n 0 22.2n {vdd} {22n + 0.5 / freq} {vdd} {22.2n + 0.5 / freq} 0
+ 94n 0 94.2n {vdd} 114n {vdd} 114.2n 0
+ 136n 0 136.2n {vdd} 137n {vdd} 137.2n 0
+ 176n 0 176.2n {vdd} 178n {vdd} 178.2n 0
+ 216n 0 216.2n {vdd} 219n {vdd} 219.2n 0
+ 256n 0 256.2n {vdd} 261n {vdd} 261.2n 0)
CL HO HS {cload}
.csparam half_period = {0.5 / freq}
