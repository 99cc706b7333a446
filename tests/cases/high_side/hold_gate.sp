* hold-gate bench: the input stage alone on the high-side drive, and Y's width for each HI pulse
XDUT HI Y VDD 0 input_stage_lidar_pulse
* HO carries only the drive's cload, so it is given a DC path to avoid a singular operating point
RHO HO HS 1meg
.include benches/high_side_drive.sp
.control
tran 100p 296n
let mid = 0.5 * vecmax(v(vdd))

* a missing edge keeps its window's end
let long_on = 94.1n
let long_off = 136n
meas tran long_on when v(y) = $&mid rise=1 from=94.1n to=136n
meas tran long_off when v(y) = $&mid fall=1 from=$&long_on to=136n
let short1_on = 136.1n
let short1_off = 176n
meas tran short1_on when v(y) = $&mid rise=1 from=136.1n to=176n
meas tran short1_off when v(y) = $&mid fall=1 from=$&short1_on to=176n
let short2_on = 176.1n
let short2_off = 216n
meas tran short2_on when v(y) = $&mid rise=1 from=176.1n to=216n
meas tran short2_off when v(y) = $&mid fall=1 from=$&short2_on to=216n
let short3_on = 216.1n
let short3_off = 256n
meas tran short3_on when v(y) = $&mid rise=1 from=216.1n to=256n
meas tran short3_off when v(y) = $&mid fall=1 from=$&short3_on to=256n
let short5_on = 256.1n
let short5_off = 296n
meas tran short5_on when v(y) = $&mid rise=1 from=256.1n to=296n
meas tran short5_off when v(y) = $&mid fall=1 from=$&short5_on to=296n

let y_long_ns = (long_off - long_on) * 1e9
let y_short1_ns = (short1_off - short1_on) * 1e9
let y_short2_ns = (short2_off - short2_on) * 1e9
let y_short3_ns = (short3_off - short3_on) * 1e9
let y_short5_ns = (short5_off - short5_on) * 1e9
echo "y_long_ns = $&y_long_ns"
echo "y_short1_ns = $&y_short1_ns"
echo "y_short2_ns = $&y_short2_ns"
echo "y_short3_ns = $&y_short3_ns"
echo "y_short5_ns = $&y_short5_ns"
.endc
