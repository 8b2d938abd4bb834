* startup_1ms.spice   power-up on a 1 ms supply ramp

* A 100 ns print step also caps the time step, so the slow ramp is not run
* at the 20 ns step of the short ramps.
vdd vdd 0 dc {vdd}
.csparam top = {vdd}
.control
* the supply's waveform, which the body gives the source after its sweeps
compose ramp values 0 0 1u 0 1001u $&top
.endc
.csparam step = 100n
.csparam watch = 0
.csparam stop = 1021u
.include startup_body.spice
.end
