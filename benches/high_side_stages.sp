* high-side stage bench, for the tool's predictions: SET's width and the held width of a 1 ns HI pulse
* the configuration's deck in benches/NAME/high_side_stages.sp instantiates its cell as XDUT HI HO VDD HB HS 0
.include benches/high_side_drive.sp
.control
if (half_period lt 30n) | (half_period gt 50n)
  echo "Error: high-side stage bench: freq outside 10 to 16.7 MHz, the bench's timeline"
  quit 1
end

tran 100p 176n
let mid = 0.5 * vecmax(v(vdd))

* a missing edge keeps its window's end
let set_on = 22.1n
let set_off = 94n
meas tran set_on when v(xdut.set) = $&mid rise=1 from=22.1n to=94n
meas tran set_off when v(xdut.set) = $&mid fall=1 from=$&set_on to=94n
let held_on = 136.1n
let held_off = 176n
meas tran held_on when v(xdut.y) = $&mid rise=1 from=136.1n to=176n
meas tran held_off when v(xdut.y) = $&mid fall=1 from=$&held_on to=176n

let tp_ns = (set_off - set_on) * 1e9
let t_min_ns = (held_off - held_on) * 1e9
echo "tp_ns = $&tp_ns"
echo "t_min_ns = $&t_min_ns"
.endc
