* hold_ramp.spice   output hold on a slow supply ramp, fall and return

* The supply rises from 0 to the run's supply over 200 us and stays for
* 100 us, then falls slowly to 0.7 V over 400 us, below the operating range,
* stays there for 100 us and comes back over 400 us. HOLD and the supply are
* written to hold_ramp.txt, from which the post script reads the supply at
* which HOLD falls for the last time on the way up, the supply at which it
* rises on the fall and falls on the return, and the number of its edges from
* the fall on, which is two where the hold does not chatter. The highest HOLD
* level on the first plateau must stay low.
* The fall starts at hold_fall and the return at hold_return; the deck prints
* both, so that the post script reads them rather than a copy. The transient
* starts from the operating point of the dead supply (failure 41).
.param hold_fall=301u hold_return=801u
vdd vdd 0 dc 0 pwl(0 0 1u 0 201u {vdd} {hold_fall} {vdd} {hold_fall+4e-4} 0.7 {hold_return} 0.7 {hold_return+4e-4} {vdd})
.csparam fall_at = {hold_fall}
.csparam return_at = {hold_return}
.include ../lanes.spice
.include ../code32.spice

.control
tran 100n 1301u
wrdata hold_ramp.txt v(vdd) v(xdut.hold)
meas tran plateau_top max v(xdut.hold) from=221u to=$&fall_at
meas tran settled find i(vsense0) at=$&fall_at
meas tran returned find i(vsense0) at=1301u
let settled_ua = settled*1e6
let returned_ua = returned*1e6
echo "hold_fall_start 0 $&fall_at"
echo "hold_return_start 0 $&return_at"
echo "hold_plateau_top 0 $&plateau_top"
echo "hold_settled 0 $&settled_ua"
echo "hold_returned 0 $&returned_ua"
.endc
.end
