* receiver stage bench: the receiver bench with the set path's inner nodes timed
* the configuration's deck in benches/NAME/receiver_stages.sp instantiates its cell as XDUT SET RST HO HB HS 0
.include benches/receiver.sp
.control
* accepting NOR, filter, latch
let ok_set = v(xdut.xpf.oks) - v(hs)
let s_in = v(xdut.s) - v(hs)
let q_out = v(xdut.q) - v(hs)
let t_ok = t_rst
let t_s = t_rst
let t_q = t_rst
meas tran t_ok when ok_set = $&half rise=1 from=$&t_set to=$&t_rst
meas tran t_s when s_in = $&half rise=1 from=$&t_set to=$&t_rst
meas tran t_q when q_out = $&half rise=1 from=$&t_set to=$&t_rst
let t_accept_ns = (t_ok - t_set) * 1e9
let t_filter_ns = (t_s - t_ok) * 1e9
let t_latch_ns = (t_q - t_s) * 1e9
echo "t_accept_ns = $&t_accept_ns"
echo "t_filter_ns = $&t_filter_ns"
echo "t_latch_ns = $&t_latch_ns"

* the same three on the reset path, up to the end of the run
let ok_reset = v(xdut.xpf.okr) - v(hs)
let r_in = v(xdut.r) - v(hs)
let t_okr = 120n
let t_r = 120n
let t_qr = 120n
meas tran t_okr when ok_reset = $&half rise=1 from=$&t_rst to=120n
meas tran t_r when r_in = $&half rise=1 from=$&t_rst to=120n
meas tran t_qr when q_out = $&half fall=1 from=$&t_rst to=120n
let t_accept_reset_ns = (t_okr - t_rst) * 1e9
let t_filter_reset_ns = (t_r - t_okr) * 1e9
let t_latch_reset_ns = (t_qr - t_r) * 1e9
echo "t_accept_reset_ns = $&t_accept_reset_ns"
echo "t_filter_reset_ns = $&t_filter_reset_ns"
echo "t_latch_reset_ns = $&t_latch_reset_ns"
.endc
