* startup_10us.spice   power-up on a 10 us supply ramp

vdd vdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
.csparam step = 20n
.csparam watch = 0
.csparam stop = 31u
.include startup_body.spice
.end
