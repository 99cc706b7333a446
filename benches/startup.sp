* startup bench: HB - HS and VCC rise from 0 in 10 ns and in 10 us with HI and LI low; HO and LO once settled
* the configuration's deck in benches/NAME/startup.sp instantiates its block as XDUT HI LI HO LO VDD VCC HB HS 0
.param hs = 0
VHS HS 0 {hs}
* VDD is up from the start, so the front end's own reset pulse at power-up (4 to 9 ns) has ended before HB - HS
* rises at 100 ns and the latch starts reset through its under-voltage detector alone. The second 10 ns ramp comes
* after 1 us with both supplies at 0, and HI rises 2 ns after it ends (design review L4) and falls at 6.5 us. VDD
* drops with the others at 10 us and stays away through the 10 us ramps. The level-up's nodes still hold their
* state from the earlier phases, and this is not a cold start. VDD returns at 30 us.
VDD VDD 0 pwl(0 0 1n {vdd} 10u {vdd} 10.01u 0 30u 0 30.01u {vdd})
VCC VCC 0 pwl(0 0 100n 0 110n {vcc} 5u {vcc} 5.01u 0 6u 0 6.01u {vcc} 10u {vcc} 10.01u 0 12u 0 22u {vcc})
VHB HB HS pwl(0 0 100n 0 110n {vboot} 5u {vboot} 5.01u 0 6u 0 6.01u {vboot} 10u {vboot} 10.01u 0 12u 0 22u {vboot})
VHI HI 0 pwl(0 0 6.012u 0 6.0122u {vdd} 6.5u {vdd} 6.5002u 0)
VLI LI 0 0
* time points 0.5 ns apart over each fast edge and the 30 ns after it, where the latch settles, which the
* 10 ns step would otherwise step across; mark drives nothing
VMARK mark 0 pwl(0 0 100n 1m 100.5n 0m 101n 1m 101.5n 0m 102n 1m 102.5n 0m 103n 1m 103.5n 0m 104n 1m
+ 104.5n 0m 105n 1m 105.5n 0m 106n 1m 106.5n 0m 107n 1m 107.5n 0m 108n 1m 108.5n 0m 109n 1m 109.5n 0m 110n 1m
+ 110.5n 0m 111n 1m 111.5n 0m 112n 1m 112.5n 0m 113n 1m 113.5n 0m 114n 1m 114.5n 0m 115n 1m 115.5n 0m 116n 1m
+ 116.5n 0m 117n 1m 117.5n 0m 118n 1m 118.5n 0m 119n 1m 119.5n 0m 120n 1m 120.5n 0m 121n 1m 121.5n 0m 122n 1m
+ 122.5n 0m 123n 1m 123.5n 0m 124n 1m 124.5n 0m 125n 1m 125.5n 0m 126n 1m 126.5n 0m 127n 1m 127.5n 0m 128n 1m
+ 128.5n 0m 129n 1m 129.5n 0m 130n 1m 130.5n 0m 131n 1m 131.5n 0m 132n 1m 132.5n 0m 133n 1m 133.5n 0m 134n 1m
+ 134.5n 0m 135n 1m 135.5n 0m 136n 1m 136.5n 0m 137n 1m 137.5n 0m 138n 1m 138.5n 0m 139n 1m 139.5n 0m 140n 1m
+ 5000n 0m 5000.5n 1m 5001n 0m 5001.5n 1m 5002n 0m 5002.5n 1m 5003n 0m 5003.5n 1m 5004n 0m 5004.5n 1m
+ 5005n 0m 5005.5n 1m 5006n 0m 5006.5n 1m 5007n 0m 5007.5n 1m 5008n 0m 5008.5n 1m 5009n 0m 5009.5n 1m
+ 5010n 0m 5010.5n 1m 5011n 0m 5011.5n 1m 5012n 0m 5012.5n 1m 5013n 0m 5013.5n 1m 5014n 0m 5014.5n 1m
+ 5015n 0m 5015.5n 1m 5016n 0m 5016.5n 1m 5017n 0m 5017.5n 1m 5018n 0m 5018.5n 1m 5019n 0m 5019.5n 1m
+ 5020n 0m 5020.5n 1m 5021n 0m 5021.5n 1m 5022n 0m 5022.5n 1m 5023n 0m 5023.5n 1m 5024n 0m 5024.5n 1m
+ 5025n 0m 5025.5n 1m 5026n 0m 5026.5n 1m 5027n 0m 5027.5n 1m 5028n 0m 5028.5n 1m 5029n 0m 5029.5n 1m
+ 5030n 0m 6000n 1m 6000.5n 0m 6001n 1m 6001.5n 0m 6002n 1m 6002.5n 0m 6003n 1m 6003.5n 0m 6004n 1m
+ 6004.5n 0m 6005n 1m 6005.5n 0m 6006n 1m 6006.5n 0m 6007n 1m 6007.5n 0m 6008n 1m 6008.5n 0m 6009n 1m
+ 6009.5n 0m 6010n 1m 6010.5n 0m 6011n 1m 6011.5n 0m 6012n 1m 6012.5n 0m 6013n 1m 6013.5n 0m 6014n 1m
+ 6014.5n 0m 6015n 1m 6015.5n 0m 6016n 1m 6016.5n 0m 6017n 1m 6017.5n 0m 6018n 1m 6018.5n 0m 6019n 1m
+ 6019.5n 0m 6020n 1m 6020.5n 0m 6021n 1m 6021.5n 0m 6022n 1m 6022.5n 0m 6023n 1m 6023.5n 0m 6024n 1m
+ 6024.5n 0m 6025n 1m 6025.5n 0m 6026n 1m 6026.5n 0m 6027n 1m 6027.5n 0m 6028n 1m 6028.5n 0m 6029n 1m
+ 6029.5n 0m 6030n 1m 6030.5n 0m 6031n 1m 6031.5n 0m 6032n 1m 6032.5n 0m 6033n 1m 6033.5n 0m 6034n 1m
+ 6034.5n 0m 6035n 1m 6035.5n 0m 6036n 1m 6036.5n 0m 6037n 1m 6037.5n 0m 6038n 1m 6038.5n 0m 6039n 1m
+ 6039.5n 0m 6040n 1m 10000n 0m 10000.5n 1m 10001n 0m 10001.5n 1m 10002n 0m 10002.5n 1m 10003n 0m 10003.5n 1m
+ 10004n 0m 10004.5n 1m 10005n 0m 10005.5n 1m 10006n 0m 10006.5n 1m 10007n 0m 10007.5n 1m 10008n 0m
+ 10008.5n 1m 10009n 0m 10009.5n 1m 10010n 0m 10010.5n 1m 10011n 0m 10011.5n 1m 10012n 0m 10012.5n 1m
+ 10013n 0m 10013.5n 1m 10014n 0m 10014.5n 1m 10015n 0m 10015.5n 1m 10016n 0m 10016.5n 1m 10017n 0m
+ 10017.5n 1m 10018n 0m 10018.5n 1m 10019n 0m 10019.5n 1m 10020n 0m 10020.5n 1m 10021n 0m 10021.5n 1m
+ 10022n 0m 10022.5n 1m 10023n 0m 10023.5n 1m 10024n 0m 10024.5n 1m 10025n 0m 10025.5n 1m 10026n 0m
+ 10026.5n 1m 10027n 0m 10027.5n 1m 10028n 0m 10028.5n 1m 10029n 0m 10029.5n 1m 10030n 0m 30000n 1m
+ 30000.5n 0m 30001n 1m 30001.5n 0m 30002n 1m 30002.5n 0m 30003n 1m 30003.5n 0m 30004n 1m 30004.5n 0m
+ 30005n 1m 30005.5n 0m 30006n 1m 30006.5n 0m 30007n 1m 30007.5n 0m 30008n 1m 30008.5n 0m 30009n 1m
+ 30009.5n 0m 30010n 1m 30010.5n 0m 30011n 1m 30011.5n 0m 30012n 1m 30012.5n 0m 30013n 1m 30013.5n 0m
+ 30014n 1m 30014.5n 0m 30015n 1m 30015.5n 0m 30016n 1m 30016.5n 0m 30017n 1m 30017.5n 0m 30018n 1m
+ 30018.5n 0m 30019n 1m 30019.5n 0m 30020n 1m 30020.5n 0m 30021n 1m 30021.5n 0m 30022n 1m 30022.5n 0m
+ 30023n 1m 30023.5n 0m 30024n 1m 30024.5n 0m 30025n 1m 30025.5n 0m 30026n 1m 30026.5n 0m 30027n 1m
+ 30027.5n 0m 30028n 1m 30028.5n 0m 30029n 1m 30029.5n 0m 30030n 1m)
RMARK mark 0 1k
CLH HO HS {cload}
CLL LO 0 {cload}
.control
* at most 10 ns a step
tran 10n 40u
let vho = v(ho) - v(hs)
let vlo = v(lo)

* after the first 10 ns ramp, after the second one and its late set, after the 10 us ramp without VDD, and
* once VDD has returned
meas tran ho_fast_v find vho at=4.9u
meas tran ho_late_set_end_v find vho at=9.9u
meas tran ho_slow_v find vho at=29.9u
meas tran ho_vdd_back_v find vho at=39.9u
meas tran lo_fast_v find vlo at=4.9u
meas tran lo_late_set_end_v find vlo at=9.9u
meas tran lo_slow_v find vlo at=29.9u
meas tran lo_vdd_back_v find vlo at=39.9u
* whether the set 2 ns after the second ramp was taken: HO - HS just before HI falls
meas tran ho_late_set_v find vho at=6.49u

let ho_settled_v = max(max(ho_fast_v, ho_late_set_end_v), max(ho_slow_v, ho_vdd_back_v))
let lo_settled_v = max(max(lo_fast_v, lo_late_set_end_v), max(lo_slow_v, lo_vdd_back_v))
echo "ho_settled_v = $&ho_settled_v"
echo "lo_settled_v = $&lo_settled_v"
echo "ho_fast_v = $&ho_fast_v"
echo "ho_late_set_end_v = $&ho_late_set_end_v"
echo "ho_slow_v = $&ho_slow_v"
echo "ho_vdd_back_v = $&ho_vdd_back_v"
echo "lo_fast_v = $&lo_fast_v"
echo "lo_late_set_end_v = $&lo_late_set_end_v"
echo "lo_slow_v = $&lo_slow_v"
echo "lo_vdd_back_v = $&lo_vdd_back_v"
echo "ho_late_set_v = $&ho_late_set_v"
.endc
