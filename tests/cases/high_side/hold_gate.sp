* hold-gate bench: the input stage alone on the high-side drive, and Y's width for each HI pulse
XDUT HI Y VDD 0 input_stage_lidar_pulse
* HO carries only the drive's cload, so it is given a DC path to avoid a singular operating point
RHO HO HS 1meg
.include benches/high_side_drive.sp
.control
tran 100p 250n
let mid = 0.5 * vecmax(v(vdd))

* a missing edge keeps its window's end
let long_on = 86.1n
let long_off = 124n
meas tran long_on when v(y) = $&mid rise=1 from=86.1n to=124n
meas tran long_off when v(y) = $&mid fall=1 from=$&long_on to=124n
let short1_on = 124.1n
let short1_off = 155n
meas tran short1_on when v(y) = $&mid rise=1 from=124.1n to=155n
meas tran short1_off when v(y) = $&mid fall=1 from=$&short1_on to=155n
let short2_on = 155.1n
let short2_off = 186n
meas tran short2_on when v(y) = $&mid rise=1 from=155.1n to=186n
meas tran short2_off when v(y) = $&mid fall=1 from=$&short2_on to=186n
let short3_on = 186.1n
let short3_off = 217n
meas tran short3_on when v(y) = $&mid rise=1 from=186.1n to=217n
meas tran short3_off when v(y) = $&mid fall=1 from=$&short3_on to=217n
let short5_on = 217.1n
let short5_off = 248n
meas tran short5_on when v(y) = $&mid rise=1 from=217.1n to=248n
meas tran short5_off when v(y) = $&mid fall=1 from=$&short5_on to=248n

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
