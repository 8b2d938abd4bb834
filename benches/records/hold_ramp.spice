* hold_ramp.spice   output hold on a slow supply ramp, fall and return

* The supply rises from 0 to the run's supply over 200 us and stays for
* 100 us, then falls slowly to 0.7 V over 400 us, below the operating range,
* stays there for 100 us and comes back over 400 us. HOLD and the supply are
* written to hold_ramp.txt, from which the post script reads the supply at
* which HOLD falls for the last time on the way up, the supply at which it
* rises on the fall and falls on the return, and the number of its edges from
* the fall on, which is two where the hold does not chatter. The highest HOLD
* level on the first plateau must stay low.
vdd vdd 0 dc {vdd} pwl(0 0 1u 0 201u {vdd} 301u {vdd} 701u 0.7 801u 0.7 1201u {vdd})
.include ../lanes.spice
.include ../code32.spice

.control
tran 100n 1301u uic
wrdata hold_ramp.txt v(vdd) v(xdut.hold)
meas tran plateau_top max v(xdut.hold) from=221u to=301u
meas tran settled find i(vsense0) at=301u
meas tran returned find i(vsense0) at=1301u
let settled_ua = settled*1e6
let returned_ua = returned*1e6
echo "hold_plateau_top 0 $&plateau_top"
echo "hold_settled 0 $&settled_ua"
echo "hold_returned 0 $&returned_ua"
.endc
.end
