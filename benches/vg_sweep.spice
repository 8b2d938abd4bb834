* vg_sweep.spice   op-amp output against VG, loop broken at VG

* VG is forced and swept from just below VDD, where the core is off, down to
* 0.1 V, far beyond the regulated point. The op-amp output drives nothing but
* its own load. Where AMP_OUT lies below VG the closed loop would pull VG down
* (more current), where it lies above it would push VG up, so each sign change
* of AMP_OUT - VG is an operating point of the closed loop. The regulated point
* must be the only one; the post script counts them in the written table.
* ITEST, forced as on the tester, reads the loop current at code 32; the output
* hold of the mirror is tied off so that it reads at every point.
vdd vdd 0 {vdd}
xbg   vdd 0 vg amp hold bandgap
xtrim vdd 0 vg TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 iref trim_array
xdist vdd 0 iref 0 o7 o6 o5 o4 o3 o2 o1 o0 itest dist_mirror
.include code32.spice

* lane outputs held at a lane's bias level, ITEST forced as on the tester
vlanes lanes 0 0.36
rlane0 o0 lanes 1
rlane1 o1 lanes 1
rlane2 o2 lanes 1
rlane3 o3 lanes 1
rlane4 o4 lanes 1
rlane5 o5 lanes 1
rlane6 o6 lanes 1
rlane7 o7 lanes 1
rforce itest forced 100
vforce forced 0 0.6

ramp amp 0 1g
vvg vg 0 {vdd-0.05}
.csparam top = {vdd-0.05}

.control
dc vvg $&top 0.1 -2m
let drive = v(amp) - v(vg)
let itest = i(vforce)*1e6
let taps = v(xbg.vb_tap) - v(xbg.va_tap)
* the regulated point, where the taps of the core meet at the highest current
meas dc regulated_ua find itest when taps=0 cross=last
echo "vg_sweep_regulated 0 $&regulated_ua"
wrdata vg_sweep.txt drive itest
.endc
.end
