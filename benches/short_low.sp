* short-low bench: HI held high with low pulses of 1, 2, 3 and 5 ns, so that each set follows its reset by T_min
* the configuration's deck in benches/NAME/short_low.sp instantiates its cell as XDUT HI HO VDD HB HS 0
.param hs = 0
VDD VDD 0 {vdd}
VHS HS 0 {hs}
VHB HB HS {vboot}
* HI falls at 1 ns so that a reset comes first, as in the high-side bench, and rises at 22 ns; the low pulses
* sit 40 ns apart, twice the longest held width
VHI HI 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 22n 0 22.2n {vdd}
+ 62n {vdd} 62.2n 0 63n 0 63.2n {vdd}
+ 102n {vdd} 102.2n 0 104n 0 104.2n {vdd}
+ 142n {vdd} 142.2n 0 145n 0 145.2n {vdd}
+ 182n {vdd} 182.2n 0 187n 0 187.2n {vdd})
CL HO HS {cload}
.control
tran 100p 226n
let vout = v(ho) - v(hs)
let swing = v(hb)[0] - v(hs)[0]

* HO before the first low pulse and before each next one, and at the end
meas tran v_set find vout at=61.5n
meas tran v_low1 find vout at=101.5n
meas tran v_low2 find vout at=141.5n
meas tran v_low3 find vout at=181.5n
meas tran v_low4 find vout at=225.5n
let least = v_set
if v_low1 lt least
  let least = v_low1
end
if v_low2 lt least
  let least = v_low2
end
if v_low3 lt least
  let least = v_low3
end
if v_low4 lt least
  let least = v_low4
end
let drop_v = swing - least
echo "drop_v = $&drop_v"
.endc
