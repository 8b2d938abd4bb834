* compliance.spice   each output's current against its voltage at code 32

vdd vdd 0 {vdd}
.include ../lanes.spice
.include ../code32.spice

* ------------------------------------------------------------------
* Force paths, open until their output is swept
* ------------------------------------------------------------------

* The swept output keeps its lane load, whose current the source supplies, so
* i(vsense) is still the output's own current. The x axis is the output node
* itself, so the 1 Ohm path drop does not enter.
vforce0 force0 0 0
vforce1 force1 0 0
vforce2 force2 0 0
vforce3 force3 0 0
vforce4 force4 0 0
vforce5 force5 0 0
vforce6 force6 0 0
vforce7 force7 0 0
rforce0 force0 bias0 1e12
rforce1 force1 bias1 1e12
rforce2 force2 bias2 1e12
rforce3 force3 bias3 1e12
rforce4 force4 bias4 1e12
rforce5 force5 bias5 1e12
rforce6 force6 bias6 1e12
rforce7 force7 bias7 1e12

* ------------------------------------------------------------------
* Lane operating points, then one sweep an output
* ------------------------------------------------------------------

.control
op
let supply = v(vdd)
echo "supply_voltage 0 $&supply"
set top = $&supply
foreach lane 0 1 2 3 4 5 6 7
  let operating = v(o$lane)
  echo "lane_voltage $lane $&operating"
end

foreach lane 0 1 2 3 4 5 6 7
  alter rforce$lane = 1
  dc vforce$lane 0 $top 5m
  wrdata sweep{$lane}.txt v(o$lane) i(vsense$lane)
  alter rforce$lane = 1e12
end
.endc
.end
