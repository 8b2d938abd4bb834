* outputs.spice   eight lane outputs at code 32

vdd vdd 0 {vdd}
.include lanes.spice
.include code32.spice

.control
op
foreach lane 0 1 2 3 4 5 6 7
  let current = i(vsense$lane)*1e6
  echo "output_point $lane $&current"
end
let offset = (v(xdut.xbg.vb_tap) - v(xdut.xbg.va_tap))*1000
echo "output_offset 0 $&offset"
.endc
.end
