* startup_1us.spice   power-up on a 1 us supply ramp

vdd vdd 0 dc {vdd}
.csparam top = {vdd}
.control
* the supply's waveform, which the body gives the source after its sweeps
compose ramp values 0 0 1u 0 2u $&top
.endc
.csparam step = 10n
.csparam watch = 0
.csparam stop = 22u
.include startup_body.spice
.end
