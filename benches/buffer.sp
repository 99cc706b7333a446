* buffer bench: the HO buffer alone, driven between HS and HB, cload on OUT
* the configuration's deck in benches/NAME/buffer.sp instantiates its cell as XDUT IN OUT HB HS 0
.param hs = 0
VHS HS 0 {hs}
VHB HB HS {vboot}
VIN IN HS pwl(0 0 10n 0 10.5n {vboot} 40n {vboot} 40.5n 0)
CL OUT HS {cload}
.control
tran 10p 70n
let vin = v(in) - v(hs)
let vout = v(out) - v(hs)
let swing = v(hb) - v(hs)
let half = 0.5 * swing[0]
let lo = 0.1 * swing[0]
let hi = 0.9 * swing[0]

* a missing edge keeps its window's end, so its row fails
let t_in_r = 10n
let t_out_r = 40n
let t_r10 = 10n
let t_r90 = 40n
let t_in_f = 40n
let t_out_f = 70n
let t_f90 = 40n
let t_f10 = 70n

meas tran t_in_r when vin = $&half rise=1 from=5n to=40n
meas tran t_out_r when vout = $&half rise=1 from=5n to=40n
meas tran t_r10 when vout = $&lo rise=1 from=5n to=40n
meas tran t_r90 when vout = $&hi rise=1 from=5n to=40n
meas tran t_in_f when vin = $&half fall=1 from=35n to=70n
meas tran t_out_f when vout = $&half fall=1 from=35n to=70n
meas tran t_f90 when vout = $&hi fall=1 from=35n to=70n
meas tran t_f10 when vout = $&lo fall=1 from=35n to=70n

let rise_ns = (t_r90 - t_r10) * 1e9
let fall_ns = (t_f10 - t_f90) * 1e9
let delay_on_ns = (t_out_r - t_in_r) * 1e9
let delay_off_ns = (t_out_f - t_in_f) * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"
.endc
