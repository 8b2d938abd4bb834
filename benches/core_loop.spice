* core_loop.spice   phase margin of the drawn bandgap alone

* ------------------------------------------------------------------
* Supply, core and its VG load as in the macro
* ------------------------------------------------------------------

.include ../build/trim_array.spice

vdd    vdd    0  {vdd}

xbg    VDD 0 VG AMP_OUT bandgap
xtrim  VDD 0 VG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF trim_array
xdiode IREF IREF 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* code 32
rtrim5 TRIM5  vdd  1k
rtrim4 TRIM4  0    1k
rtrim3 TRIM3  0    1k
rtrim2 TRIM2  0    1k
rtrim1 TRIM1  0    1k
rtrim0 TRIM0  0    1k

* ------------------------------------------------------------------
* Loop probe between AMP_OUT and VG
* ------------------------------------------------------------------

vprobe VG      AMP_OUT  dc 0 ac 0
iprobe 0       AMP_OUT  dc 0 ac 0

* The start-up only leaves the zero state in a transient, so the operating
* point is steered onto the running branch instead. The levels follow the
* corner's supply, which stands for its temperature: the corners pair 1.08 V
* with -20 C and 1.32 V with 100 C. Inner nets carry their extracted names.
.nodeset v(VG)={vdd-0.455+0.6*(vdd-1.2)} v(AMP_OUT)={vdd-0.455+0.6*(vdd-1.2)}
+ v(xbg.VA)={0.658-0.7*(vdd-1.2)} v(xbg.VB)={0.658-0.7*(vdd-1.2)}
+ v(xbg.VA_TAP)={0.535-0.57*(vdd-1.2)} v(xbg.VB_TAP)={0.535-0.57*(vdd-1.2)}
+ v(xbg.vq2)={0.603-0.8*(vdd-1.2)}
+ v(xbg.xstart_x)={0.622-0.85*(vdd-1.2)} v(xbg.xstart_s)=0.02
+ v(xbg.xamp_d1)={vdd-0.349+0.55*(vdd-1.2)} v(xbg.xamp_d2)={vdd-0.349+0.55*(vdd-1.2)}
+ v(xbg.xamp_nz)={vdd-0.349+0.55*(vdd-1.2)}
+ v(xbg.xamp_tail)=0.25 v(xbg.xamp_s1)=0.36 v(xbg.xamp_s2)=0.36
+ v(xbg.xamp_nb)={0.22-0.45*(vdd-1.2)} v(xbg.xamp_zero)=0.01 v(xbg.xamp_lift)={vdd}

.control
op
let offmv = 1000*(v(xbg.VA) - v(xbg.VB))
echo va_minus_vb_mv = $&offmv

* voltage injection
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 0.01 100meg
set voltplot = $curplot

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 0.01 100meg

* Tian combination, T = (Tv Ti - 1) / (Tv + Ti + 2), for the post script
let tv      = -{$voltplot}.v(amp_out) / {$voltplot}.v(vg)
let ti      = -(1 + i(vprobe)) / i(vprobe)
let tloop   = (tv*ti - 1) / (tv + ti + 2)
wrdata loop_gain.txt tloop
.endc

.end
