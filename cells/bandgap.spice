* ------------------------------------------------------------------
* bandgap.spice   bandgap core, error amplifier and start-up
* ------------------------------------------------------------------

.subckt bandgap VDD VSS VG AMP_OUT HOLD
xcore  VDD VSS VG VA VB VA_TAP VB_TAP VQ2 banba_core
xamp   VDD VSS VB_TAP VA_TAP AMP_OUT PULL_N HOLD error_amp
xstart VDD VSS VG VA PULL_N HOLD                    startup
.ends
