* stand-in block for the idle bench: HO and LO follow HI and LI unless held, and VCC and HB draw set currents
* HO - HS is vboot while HI is high, or ho_held times vboot from ho_from_ns to ho_until_ns; LO the same with vcc, LI and lo_held;
* VCC and HB - HS draw vcc_low_ua and hb_low_ua while LI and HI are low, and the _high_ua values while high
.subckt predriver_lidar_pulse HI LI HO LO VDD VCC HB HS GND
BHO HO HS v = {vboot} * ((1 - v(hheld)) * u(v(HI, GND) - 0.9) + v(hheld) * {ho_held})
BLO LO GND v = {vcc} * ((1 - v(lheld)) * u(v(LI, GND) - 0.9) + v(lheld) * {lo_held})
VHHELD hheld 0 pwl(0 0 {ho_from_ns * 1n} 0 {(ho_from_ns + 0.1) * 1n} 1 {ho_until_ns * 1n} 1
+ {(ho_until_ns + 0.1) * 1n} 0)
VLHELD lheld 0 pwl(0 0 {lo_from_ns * 1n} 0 {(lo_from_ns + 0.1) * 1n} 1)
BIVCC VCC GND i = 1u * ({vcc_low_ua} + ({vcc_high_ua} - {vcc_low_ua}) * u(v(LI, GND) - 0.9))
BIHB HB HS i = 1u * ({hb_low_ua} + ({hb_high_ua} - {hb_low_ua}) * u(v(HI, GND) - 0.9))
RVDD VDD GND 1meg
.ends predriver_lidar_pulse
