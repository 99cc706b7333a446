* two long pfet_g5v0d10v5 in series under a 0 to 5 V supply ramp in 1 ns: the inner node reaches -42 V at L = 20 um
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
VCC VCC 0 pwl(0 0 1n 5)
XM0 k1 0 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 m=1 ad=0.21 as=0.21 pd=1.42 ps=1.42
XM1 k2 0 k1 VCC sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 m=1 ad=0.21 as=0.21 pd=1.42 ps=1.42
C2 k2 0 1f
.control
tran 10p 5n
let mn = minimum(v(k1))
print mn
.endc
.end
