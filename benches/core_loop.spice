* core_loop.spice   phase margin of the drawn bandgap alone

* ------------------------------------------------------------------
* Supply, core and its VG load as in the macro
* ------------------------------------------------------------------

.include ../build/trim_array.spice

vdd    vdd    0  {vdd}

xbg    VDD 0 VG AMP_OUT HOLD bandgap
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

* Hints on the regulated state, so that the operating point needs no stepping.
* The levels follow the corner's supply, which stands for its temperature: the
* corners pair 1.08 V with -20 C and 1.32 V with 100 C. Inner nets carry their
* extracted names.
.nodeset v(VG)={0.744+1.582*(vdd-1.2)+0.78*(vdd-1.2)*(vdd-1.2)} v(AMP_OUT)={0.744+1.582*(vdd-1.2)+0.78*(vdd-1.2)*(vdd-1.2)}
+ v(xbg.va)={0.659-0.713*(vdd-1.2)-1.34*(vdd-1.2)*(vdd-1.2)} v(xbg.vb)={0.659-0.713*(vdd-1.2)-1.34*(vdd-1.2)*(vdd-1.2)}
+ v(xbg.va_tap)={0.535-0.579*(vdd-1.2)-1.09*(vdd-1.2)*(vdd-1.2)} v(xbg.vb_tap)={0.535-0.579*(vdd-1.2)-1.09*(vdd-1.2)*(vdd-1.2)}
+ v(xbg.vq2)={0.603-0.810*(vdd-1.2)-1.51*(vdd-1.2)*(vdd-1.2)}
+ v(xbg.xstart_x)={0.658-0.713*(vdd-1.2)-1.34*(vdd-1.2)*(vdd-1.2)} v(xbg.xstart_s)=0.013
+ v(xbg.xamp_d1)={0.705+1.085*(vdd-1.2)-0.38*(vdd-1.2)*(vdd-1.2)} v(xbg.xamp_d2)={0.725+1.176*(vdd-1.2)-0.23*(vdd-1.2)*(vdd-1.2)}
+ v(xbg.xamp_tail)={0.389-0.011*(vdd-1.2)-0.46*(vdd-1.2)*(vdd-1.2)} v(xbg.xamp_nb)={0.220-0.453*(vdd-1.2)-0.16*(vdd-1.2)*(vdd-1.2)}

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
