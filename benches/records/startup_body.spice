* ------------------------------------------------------------------
* startup_body.spice   regulated point, power-up and peak currents
* ------------------------------------------------------------------

* The including deck gives the supply as a DC source with its waveform in the
* vector ramp, and, by .csparam, the print step (step), the start of the window
* searched for the peak (watch) and the end of the transient (stop), which is
* also the instant judged. The source takes its waveform only before the
* transient: where an operating point falls back to a transient one, ngspice
* takes each source at its time-zero value, and a ramp from zero there gave
* the solution of a dead supply (failure 34).
* The regulated solution of this sample is found by a temperature sweep to
* the run's end of the range, from where the nodeset of lanes.spice holds for
* the run's supply (-20 C at 1.08 V, 27 C at 1.20 V, 100 C at 1.32 V). From
* 27 C at 1.32 V the first operating point fell back to a transient one in
* some samples, and three of those sweeps ended 1.2 to 1.3% low at 100 C. The
* end is printed with the temperature it was read at, which the post script
* checks.

.include ../lanes.spice
.include ../code32.spice

.save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)

.control
* Only the end of the range that the run is at is solved, from one step on
* the far side of the hints to one step past the end. The point kept is never
* the sweep's first: where the first point falls back to a transient
* operating point, that one is 10 us of transient and not settled (failure
* 34), and the next point solves it again from there. The run's temperature
* is the variable that its .temp line sets.
let run_temp = $temp
if run_temp < 27
  let start = hint_temp + 1
  let cold = start + 20
  dc temp $&start -21 -1
  let at = "temp-sweep"[cold]
  echo "startup_reference_cold 0 $&at"
  foreach lane 0 1 2 3 4 5 6 7
    let regulated = i(vsense$lane)[cold]*1e6
    echo "startup_regulated_cold $lane $&regulated"
  end
else
  let start = hint_temp - 1
  let hot = 100 - start
  dc temp $&start 101 1
  let at = "temp-sweep"[hot]
  echo "startup_reference_hot 0 $&at"
  foreach lane 0 1 2 3 4 5 6 7
    let regulated = i(vsense$lane)[hot]*1e6
    echo "startup_regulated_hot $lane $&regulated"
  end
end

* A measure exactly at the last time point can fall outside the interval.
let finish = stop + 10*step
alter @vdd[pwl] = [ $&ramp ]
tran $&step $&finish uic
foreach lane 0 1 2 3 4 5 6 7
  meas tran settled$lane find i(vsense$lane) at=$&stop
  meas tran peak$lane max i(vsense$lane) from=$&watch to=$&stop
  let settled = settled$lane*1e6
  let peak = peak$lane*1e6
  echo "startup_settled $lane $&settled"
  echo "startup_peak $lane $&peak"
end
.endc
