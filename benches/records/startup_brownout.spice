* startup_brownout.spice   settled macro through a 5 us dip to 0.5 V

* 10 us ramp from 1 us, settled from 31 us, 1 us edges into and out of the
* dip at 0.5 V from 41 to 46 us, judged 20 us after the supply is back; the
* peak is searched from the start of the dip.
vdd vdd 0 dc {vdd}
.csparam top = {vdd}
.control
* the supply's waveform, which the body gives the source after its sweeps
compose ramp values 0 0 1u 0 11u $&top 40u $&top 41u 0.5 46u 0.5 47u $&top
.endc
.csparam step = 20n
.csparam watch = 40u
.csparam stop = 67u
.include startup_body.spice
.end
