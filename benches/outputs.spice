* outputs.spice   eight lane outputs at code 32

vdd vdd 0 {vdd}
.include lanes.spice
.include code32.spice

* thermal voltage for the pair's drain-source margin
bthermal ut 0 v = 8.617333e-5*(temper+273.15)

.control
op
foreach lane 0 1 2 3 4 5 6 7
  let current = i(vsense$lane)*1e6
  echo "output_point $lane $&current"
end
let offset = (v(xdut.xbg.vb_tap) - v(xdut.xbg.va_tap))*1000
echo "output_offset 0 $&offset"
* smaller drain-source voltage of the op-amp pair, over 4 UT
let vds1 = v(xdut.xbg.xamp_d1) - v(xdut.xbg.xamp_tail)
let vds2 = v(xdut.xbg.xamp_d2) - v(xdut.xbg.xamp_tail)
let vdsmin = vds1
if vds2 < vds1
  let vdsmin = vds2
end
let margin = 1000*(vdsmin - 4*v(ut))
echo "output_pair_margin 0 $&margin"
.endc
.end
