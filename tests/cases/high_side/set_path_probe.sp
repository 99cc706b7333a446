* set-path probe: SET at half swing to the accepting NOR's output at half swing, inside the high side
* the test prepends the kit's models, the committed cells and XDUT HI HO VDD HB HS 0 high_side_lidar_pulse
.include benches/high_side_drive.sp
.control
tran 100p 60n
let half_set = 0.5 * vecmax(v(vdd))
let ok_set = v(xdut.xrx.xpf.oks) - v(hs)
let half_ok = 0.5 * (v(hb)[0] - v(hs)[0])
let t_set = 60n
let t_ok = 60n
meas tran t_set when v(xdut.set) = $&half_set rise=1 from=21n to=60n
meas tran t_ok when ok_set = $&half_ok rise=1 from=$&t_set to=60n
let t_ls_ns = (t_ok - t_set) * 1e9
echo "t_ls_ns = $&t_ls_ns"
.endc
