* ------------------------------------------------------------------
* startup_body.spice   regulated point, power-up and peak currents
* ------------------------------------------------------------------

* The including deck gives the supply source and, by .csparam, the print step
* (step), the start of the window searched for the peak (watch) and the end of
* the transient (stop), which is also the instant judged.
* The regulated solution of this sample is found by a temperature sweep from
* 27 C, where the nodeset of lanes.spice holds, to each end of the range; both
* ends are printed and the post script keeps the run's own.

.include ../lanes.spice
.include ../code32.spice

.save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)

.control
dc temp 27 -20 -1
let last = length(i(vsense0)) - 1
foreach lane 0 1 2 3 4 5 6 7
  let regulated = i(vsense$lane)[last]*1e6
  echo "startup_regulated_cold $lane $&regulated"
end
dc temp 27 100 1
let last = length(i(vsense0)) - 1
foreach lane 0 1 2 3 4 5 6 7
  let regulated = i(vsense$lane)[last]*1e6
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
