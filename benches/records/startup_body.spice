* ------------------------------------------------------------------
* startup_body.spice   regulated point, power-up and peak currents
* ------------------------------------------------------------------

* The including deck gives the supply source and, by .csparam, the print step
* (step), the start of the window searched for the peak (watch) and the end of
* the transient (stop), which is also the instant judged.
* The regulated solution of this sample is found by a temperature sweep to
* each end of the range, from where the nodeset of lanes.spice holds for the
* run's supply (-20 C at 1.08 V, 27 C at 1.20 V, 100 C at 1.32 V). From 27 C
* at 1.32 V the first operating point fell back to a transient one in some
* samples, and three of those sweeps ended 1.2 to 1.3% low at 100 C. Both ends
* are printed with the temperature they were read at, and the post script
* keeps the run's own.

.include ../lanes.spice
.include ../code32.spice

.save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)

.control
* one step past each end, so that no sweep has a single point
let cold = hint_temp + 20
let hot = 100 - hint_temp
dc temp $&hint_temp -21 -1
let at = "temp-sweep"[cold]
echo "startup_reference_cold 0 $&at"
foreach lane 0 1 2 3 4 5 6 7
  let regulated = i(vsense$lane)[cold]*1e6
  echo "startup_regulated_cold $lane $&regulated"
end
* each sweep starts from the hints, not from the other sweep's far end
reset
dc temp $&hint_temp 101 1
let at = "temp-sweep"[hot]
echo "startup_reference_hot 0 $&at"
foreach lane 0 1 2 3 4 5 6 7
  let regulated = i(vsense$lane)[hot]*1e6
  echo "startup_regulated_hot $lane $&regulated"
end

* A measure exactly at the last time point can fall outside the interval.
let finish = stop + 10*step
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
