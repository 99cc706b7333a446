* high-side stage bench, for the tool's predictions: SET's width and the held width of a 1 ns HI pulse
* the configuration's deck in benches/NAME/high_side_stages.sp instantiates its cell as XDUT HI HO VDD HB HS 0
.include benches/high_side_drive.sp
.control
if (half_period lt 30n) | (half_period gt 50n)
  echo "Error: high-side stage bench: freq outside 10 to 16.7 MHz, the bench's timeline"
  quit 1
end

tran 100p 160n
let mid = 0.5 * vecmax(v(vdd))

* a missing edge keeps its window's end
let set_on = 18.1n
let set_off = 86n
meas tran set_on when v(xdut.set) = $&mid rise=1 from=18.1n to=86n
meas tran set_off when v(xdut.set) = $&mid fall=1 from=$&set_on to=86n
let held_on = 124.1n
let held_off = 155n
meas tran held_on when v(xdut.y) = $&mid rise=1 from=124.1n to=155n
meas tran held_off when v(xdut.y) = $&mid fall=1 from=$&held_on to=155n

let tp_ns = (set_off - set_on) * 1e9
let t_min_ns = (held_off - held_on) * 1e9
echo "tp_ns = $&tp_ns"
echo "t_min_ns = $&t_min_ns"
.endc
