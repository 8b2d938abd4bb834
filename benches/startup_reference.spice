* startup_reference.spice   regulated point that a start-up run is judged against

* Included by the start-up benches, after the lane bench and its hints. Only
* the end of the range that the run is at is solved, by a temperature sweep
* from the hints' own temperature (-20 C at 1.08 V, 27 C at 1.20 V, 100 C at
* 1.32 V) to one step past the end. Where the hints stand for the end itself,
* the sweep starts one step on the far side of them, so that the point kept
* is never the sweep's first: a first point that falls back to a transient
* operating point is 10 us of transient and not settled (failure 34), and a
* point one step off the hints' temperature fell back where the hints' own
* had converged. The run's temperature is the variable that its .temp line
* sets. The end is printed with the temperature it was read at, which the
* post scripts check.
.control
let run_temp = $temp
if run_temp < 27
  if hint_temp < -19
    let start = hint_temp + 1
  else
    let start = hint_temp
  end
  let cold = start + 20
  dc temp $&start -21 -1
  let at = "temp-sweep"[cold]
  echo "startup_reference_cold 0 $&at"
  foreach lane 0 1 2 3 4 5 6 7
    let regulated = i(vsense$lane)[cold]*1e6
    echo "startup_regulated_cold $lane $&regulated"
  end
  let inputs = (v(xdut.xbg.vb_tap)[cold] - v(xdut.xbg.va_tap)[cold])*1000
  echo "startup_inputs_regulated_cold 0 $&inputs"
else
  if hint_temp > 99
    let start = hint_temp - 1
  else
    let start = hint_temp
  end
  let hot = 100 - start
  dc temp $&start 101 1
  let at = "temp-sweep"[hot]
  echo "startup_reference_hot 0 $&at"
  foreach lane 0 1 2 3 4 5 6 7
    let regulated = i(vsense$lane)[hot]*1e6
    echo "startup_regulated_hot $lane $&regulated"
  end
  let inputs = (v(xdut.xbg.vb_tap)[hot] - v(xdut.xbg.va_tap)[hot])*1000
  echo "startup_inputs_regulated_hot 0 $&inputs"
end
.endc
