* powerup.spice   lane current during the supply ramp

* The supply ramps over 10 us from 1 us, as in the start-up bench, from the
* operating point of the dead supply.
vdd vdd 0 dc 0 pulse(0 {vdd} 1u 10u 10u 1 2)
.include ../lanes.spice
.include ../code32.spice

.control
tran 20n 31u
set wr_singlescale
let lane_ua = i(vsense0)*1e6
wrdata powerup.txt lane_ua v(vdd)
meas tran peak max lane_ua
meas tran final find lane_ua at=31u
echo "peak_ua = $&peak"
echo "final_ua = $&final"
.endc
.end
