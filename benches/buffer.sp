* buffer: the floating HO buffer alone, IN driven between HS and HB with a 0.5 ns edge, {cload} on OUT
* HB = HS + {vboot}; HS held at {hs}. Prints the 10-90 % rise and fall of OUT - HS and the 50 % delays.
* A measure whose edge never comes keeps its default, so each figure then prints a failing value
* (the window length), never nothing; those measures are listed as may_fail in the configuration.
.param hs = 0
VHS HS 0 {hs}
VHB HB HS {vboot}
* IN rises at 10 ns and falls at 40 ns, 0.5 ns from rail to rail (0.4 ns from 10 % to 90 %)
VIN IN HS pwl(0 0 10n 0 10.5n {vboot} 40n {vboot} 40.5n 0)
XDUT IN OUT HB HS 0 ho_buffer
CL OUT HS {cload}
.control
tran 10p 70n
let vin = v(in) - v(hs)
let vout = v(out) - v(hs)
let swing = v(hb) - v(hs)
let half = 0.5 * swing[0]
let lo = 0.1 * swing[0]
let hi = 0.9 * swing[0]
* defaults: the window length, so a missing edge fails its row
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
.end
