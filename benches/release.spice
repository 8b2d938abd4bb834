* release.spice   start-up release against the regulated loop current

* The loop is broken at VG, which a source sweeps from near off (VDD - 0.1 V)
* down through the regulated point, so that there is no zero state to fall
* into. The first point, where the core carries less than 0.1 nA, needs gmin
* stepping, and in a few mismatch samples the transient fallback (failure
* 37). The regulated point is where the taps of the core meet (the op-amp
* would hold them there); the release point is where the start-up's hold node
* S falls through VDD/2 and MK lets go. ITEST, forced as on the tester,
* carries the loop current at code 32, so its two readings give the release
* as a share of the regulated current. The output
* hold of the distribution mirror is tied off: with VG forced low, the triode
* detector would assert HOLD, and ITEST must read at every point.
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

* The op-amp output drives nothing but its own load. Held at VG instead, it
* removed the fallback at the release in the nominal runs but gave more of
* them, some far from the release, over 30 mismatch seeds (failure 32).
ramp amp 0 1g
vvg vg 0 dc {vdd-0.1}
.csparam top = {vdd-0.1}
.csparam probe_end = {vdd-0.65}

* Swept the other way, from the regulated side towards off, the release read
* up to 0.04 lower at 1.32 V: S has some hysteresis. The start-up releases as
* the loop current rises, so the sweep runs that way.
* The DC sweep ends 40 mV past the regulated point, where the core carries
* about 1.7 times its regulated current (tt, -20 C, 1.32 V). Run on to 0.8 V
* below VDD, it reached four to eight times that current, and there single
* points fell back to a transient operating point in 3 of 12 CI runs
* (failure 37). A ramp of VG in time, 1 mV/us down to 0.65 V below VDD,
* finds the regulated point first, within a few mV: the taps follow VG within
* a microsecond.
.control
let probe_stop = 1u + (top - probe_end)/1k
alter @vvg[pwl] = [ 0 $&top 1u $&top $&probe_stop $&probe_end ]
tran 1u $&probe_stop 0 2u
let taps = v(xbg.vb_tap) - v(xbg.va_tap)
meas tran probe_vg find v(vg) when taps=0 cross=last
* The sweep's end is kept as a variable, which outlives the reset below: the
* circuit is read again, so that the DC sweep starts from nothing and not
* from the end of the ramp, where the core is far past regulation.
let sweep_end = probe_vg - 0.04
set sweep_end = $&sweep_end
echo "release_sweep_end 0 $sweep_end"
reset
dc vvg $&top $sweep_end -1m
let taps = v(xbg.vb_tap) - v(xbg.va_tap)
let itest = i(vforce)*1e6
let half = v(vdd)/2
let hold = v(xbg.xstart_s) - half
* the regulated crossing is the last, at the highest current of the sweep
meas dc regulated_vg when taps=0 cross=last
meas dc regulated_ua find itest when taps=0 cross=last
meas dc release_vg when hold=0 fall=1
meas dc release_ua find itest when hold=0 fall=1
echo "release_regulated 0 $&regulated_ua"
echo "release_point 0 $&release_ua"
echo "release_vg 0 $&release_vg"
echo "release_vg 1 $&regulated_vg"
* the restoring difference that the op-amp sees where the start-up lets go
let taps_mv = taps*1000
meas dc restoring find taps_mv when hold=0 fall=1
echo "release_taps 0 $&restoring"
.endc
.end
