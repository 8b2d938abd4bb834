* startup.spice   supply ramp against the regulated operating point

* The regulated solution is found by a temperature sweep from 27 C, where the
* nodeset of lanes.spice holds, to each end of the range: a direct operating
* point at -20 C often failed and fell back to a transient one in the zero
* state. Both ends are printed and the post script keeps the run's own. The
* transient then starts every node at zero at the run's temperature and ramps
* the supply over 10 us from 1 us. The op-amp input difference (mV) of the
* regulated solution is printed beside the one at the end of the transient.
* Their distance cancels the offset of a mismatch sample, but a start-up that
* never lets go shifts both alike.
vdd vdd 0 dc {vdd} pulse(0 {vdd} 1u 10u 10u 1 2)
.include lanes.spice
.include code32.spice

.control
dc temp 27 -20 -1
let last = length(i(vsense0)) - 1
foreach lane 0 1 2 3 4 5 6 7
  let regulated = i(vsense$lane)[last]*1e6
  echo "startup_regulated_cold $lane $&regulated"
end
let inputs = (v(xdut.xbg.vb_tap)[last] - v(xdut.xbg.va_tap)[last])*1000
echo "startup_inputs_regulated_cold 0 $&inputs"
dc temp 27 100 1
let last = length(i(vsense0)) - 1
foreach lane 0 1 2 3 4 5 6 7
  let regulated = i(vsense$lane)[last]*1e6
  echo "startup_regulated_hot $lane $&regulated"
end
let inputs = (v(xdut.xbg.vb_tap)[last] - v(xdut.xbg.va_tap)[last])*1000
echo "startup_inputs_regulated_hot 0 $&inputs"
tran 20n 31u uic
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
.endc
.end
