* startup_1us.spice   power-up on a 1 us supply ramp

vdd vdd 0 dc {vdd} pwl(0 0 1u 0 2u {vdd})
.csparam step = 10n
.csparam watch = 0
.csparam stop = 22u
.include startup_body.spice
.end
