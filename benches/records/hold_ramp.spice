* hold_ramp.spice   output hold on a slow supply ramp

* The supply rises from 0 to the run's supply over 200 us and then stays.
* The post script reads the supply at which HOLD falls for the last time on
* the way up, and the highest HOLD level on the plateau, which must stay low.
vdd vdd 0 dc {vdd} pwl(0 0 1u 0 201u {vdd})
.include ../lanes.spice
.include ../code32.spice

.control
tran 100n 301u uic
let hold_low = v(xdut.hold) - v(vdd)/2
meas tran hold_off when hold_low=0 fall=last
meas tran hold_supply find v(vdd) when hold_low=0 fall=last
meas tran plateau_top max v(xdut.hold) from=221u to=301u
meas tran settled find i(vsense0) at=301u
let settled_ua = settled*1e6
echo "hold_release_supply 0 $&hold_supply"
echo "hold_release_time 0 $&hold_off"
echo "hold_plateau_top 0 $&plateau_top"
echo "hold_settled 0 $&settled_ua"
.endc
.end
