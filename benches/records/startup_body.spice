* ------------------------------------------------------------------
* startup_body.spice   regulated point, power-up and peak currents
* ------------------------------------------------------------------

* The including deck gives the supply as a DC source with its waveform in the
* vector ramp, and, by .csparam, the print step (step), the start of the window
* searched for the peak (watch) and the end of the transient (stop), which is
* also the instant judged. The source takes its waveform only before the
* transient: where an operating point falls back to a transient one, ngspice
* takes each source at its time-zero value, and a ramp from zero there gave
* the solution of a dead supply (failure 34). The transient starts from the
* operating point of the dead supply, not with uic, which would start it from
* the lane deck's node hints (failure 41).
* The regulated solution of this sample is found as ../startup_reference.spice
* says. From 27 C at 1.32 V the first operating point had fallen back to a
* transient one in some samples, and three of those sweeps ended 1.2 to 1.3%
* low at 100 C.

.include ../lanes.spice
.include ../code32.spice

.save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(xdut.xbg.vb_tap) v(xdut.xbg.va_tap)

.include ../startup_reference.spice

.control
* A measure exactly at the last time point can fall outside the interval.
let finish = stop + 10*step
alter @vdd[pwl] = [ $&ramp ]
alter @vdd[dc] = 0
tran $&step $&finish
foreach lane 0 1 2 3 4 5 6 7
  meas tran settled$lane find i(vsense$lane) at=$&stop
  meas tran peak$lane max i(vsense$lane) from=$&watch to=$&stop
  let settled = settled$lane*1e6
  let peak = peak$lane*1e6
  echo "startup_settled $lane $&settled"
  echo "startup_peak $lane $&peak"
end
.endc
