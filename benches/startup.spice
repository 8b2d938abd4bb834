* startup.spice   supply ramp against the regulated operating point

* The regulated solution is found as startup_reference.spice says. From
* 27 C at 1.32 V the first operating point had fallen back to a transient one
* in some mismatch samples, and three of those sweeps ended 1.2 to 1.3% low at
* 100 C. The transient then starts from the operating point of the dead
* supply at the run's temperature, not with uic, which would start it from
* the lane deck's node hints (failure 41), and ramps the supply over 10 us
* from 1 us. The op-amp input difference (mV) of the regulated solution is
* printed beside the one at the end of the transient. Their distance cancels
* the offset of a mismatch sample, but a start-up that never lets go shifts
* both alike. The output hold (HOLD) is printed at its highest and at the end.
* The supply is a plain DC source through the sweep and is given its ramp
* only before the transient: where an operating point falls back to a
* transient one, ngspice takes each source at its time-zero value, and a ramp
* from zero there gave the solution of a dead supply (failure 34).
vdd vdd 0 dc {vdd}
.include lanes.spice
.include code32.spice

.include startup_reference.spice

.control
let top = @vdd[dc]
alter @vdd[pulse] = [ 0 $&top 1u 10u 10u 1 2 ]
alter @vdd[dc] = 0
tran 20n 31u
foreach lane 0 1 2 3 4 5 6 7
  meas tran settled$lane find i(vsense$lane) at=31u
  let settled = settled$lane*1e6
  echo "startup_settled $lane $&settled"
  meas tran top$lane max i(vsense$lane)
  let peak = top$lane*1e6
  echo "startup_peak $lane $&peak"
end
let difference = v(xdut.xbg.vb_tap) - v(xdut.xbg.va_tap)
meas tran settled_inputs find difference at=31u
let inputs_mv = settled_inputs*1000
echo "startup_inputs_settled 0 $&inputs_mv"
* output hold: its highest level on the way up and its level at the end
meas tran hold_top max v(xdut.hold)
meas tran hold_end find v(xdut.hold) at=31u
echo "startup_hold_top 0 $&hold_top"
echo "startup_hold_end 0 $&hold_end"
.endc
.end
