* ------------------------------------------------------------------
* bidtrim.spice   trimmed bias-current macro, top level
* ------------------------------------------------------------------

.subckt bidtrim VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IOUT7 IOUT6 IOUT5 IOUT4 IOUT3 IOUT2 IOUT1 IOUT0 ITEST
xbg   VDD VSS VG VG HOLD bandgap
xtrim VDD VSS VG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF trim_array
xdist VDD VSS IREF HOLD IOUT7 IOUT6 IOUT5 IOUT4 IOUT3 IOUT2 IOUT1 IOUT0 ITEST dist_mirror
.ends
