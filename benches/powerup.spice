* powerup.spice   op-amp input difference after a supply ramp

* The transient starts from the operating point of the dead supply at the
* run's temperature, and the supply ramps over 10 us from 1 us, as in the
* start-up bench. The op-amp input difference (mV) 20 us after the ramp shows
* a loop that does not regulate, such as a start-up that never lets go, which
* holds the output at a wrong current that a regulated operating point of the
* same core would share. The deck solves no regulated operating point: a core
* with such a fault may have none that ngspice can find in bounded time
* (failure 34), and this figure needs none.
vdd vdd 0 dc 0 pulse(0 {vdd} 1u 10u 10u 1 2)
.include lanes.spice
.include code32.spice

.control
tran 20n 31u
let difference = v(xdut.xbg.vb_tap) - v(xdut.xbg.va_tap)
meas tran settled_inputs find difference at=31u
let inputs_mv = settled_inputs*1000
echo "powerup_inputs_settled 0 $&inputs_mv"
.endc
.end
