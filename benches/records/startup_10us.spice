* startup_10us.spice   power-up on a 10 us supply ramp

vdd vdd 0 dc {vdd}
.csparam top = {vdd}
.control
* the supply's waveform, which the body gives the source after its sweeps
compose ramp values 0 0 1u 0 11u $&top
.endc
.csparam step = 20n
.csparam watch = 0
.csparam stop = 31u
.include startup_body.spice
.end
