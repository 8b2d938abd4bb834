* lanes.spice   macro with eight lane loads behind ammeters

.include ../cells/bidtrim.spice
.include cml_tail.spice

xdut vdd 0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 o7 o6 o5 o4 o3 o2 o1 o0 itest bidtrim

vsense0 o0 bias0 0
vsense1 o1 bias1 0
vsense2 o2 bias2 0
vsense3 o3 bias3 0
vsense4 o4 bias4 0
vsense5 o5 bias5 0
vsense6 o6 bias6 0
vsense7 o7 bias7 0
vlane lane_vdd 0 {vdd}
xlane0 bias0 lane_vdd 0 cml_tail
xlane1 bias1 lane_vdd 0 cml_tail
xlane2 bias2 lane_vdd 0 cml_tail
xlane3 bias3 lane_vdd 0 cml_tail
xlane4 bias4 lane_vdd 0 cml_tail
xlane5 bias5 lane_vdd 0 cml_tail
xlane6 bias6 lane_vdd 0 cml_tail
xlane7 bias7 lane_vdd 0 cml_tail

* Normal operating state, a hint for the operating point only. Without the
* levels of the core, the start-up's replica leg and the mirror, some operating
* points fall back to a transient one at cold and slow corners. The diode and
* bias levels move with the corner's supply, which stands for its temperature
* here: the corners pair 1.08 V with -20 C and 1.32 V with 100 C. Inner nets of
* the drawn core carry their extracted names. hint_temp is the temperature that
* the hints stand for at the deck's supply, where a sweep in temperature should
* start.
.csparam hint_temp = {vdd > 1.25 ? 100 : (vdd < 1.15 ? -20 : 27)}
.nodeset v(xdut.vg)={0.744+1.582*(vdd-1.2)+0.78*(vdd-1.2)*(vdd-1.2)} v(xdut.iref)={0.417-0.311*(vdd-1.2)-0.12*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbg.va)={0.659-0.713*(vdd-1.2)-1.34*(vdd-1.2)*(vdd-1.2)} v(xdut.xbg.vb)={0.659-0.713*(vdd-1.2)-1.34*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbg.va_tap)={0.535-0.579*(vdd-1.2)-1.09*(vdd-1.2)*(vdd-1.2)} v(xdut.xbg.vb_tap)={0.535-0.579*(vdd-1.2)-1.09*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbg.vq2)={0.603-0.810*(vdd-1.2)-1.51*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbg.xstart_x)={0.658-0.713*(vdd-1.2)-1.34*(vdd-1.2)*(vdd-1.2)} v(xdut.xbg.xstart_s)=0.013
+ v(xdut.xdist.ngate)={0.364-0.314*(vdd-1.2)-0.11*(vdd-1.2)*(vdd-1.2)} v(xdut.xdist.pgate)={0.686+1.502*(vdd-1.2)+0.68*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xdist.pcascode)={0.522+1.300*(vdd-1.2)+0.51*(vdd-1.2)*(vdd-1.2)} v(xdut.xdist.hn2)={vdd} v(xdut.xdist.hold_d)=0
+ v(xdut.xbg.xamp_d1)={0.705+1.085*(vdd-1.2)-0.38*(vdd-1.2)*(vdd-1.2)} v(xdut.xbg.xamp_d2)={0.725+1.176*(vdd-1.2)-0.23*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbg.xamp_tail)={0.389-0.011*(vdd-1.2)-0.46*(vdd-1.2)*(vdd-1.2)} v(xdut.xbg.xamp_nb)={0.220-0.453*(vdd-1.2)-0.16*(vdd-1.2)*(vdd-1.2)}
