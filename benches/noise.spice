* noise.spice   output current noise of one lane, 1 kHz to 10 MHz

vdd vdd 0 dc {vdd} ac 1
.include lanes.spice
.include code32.spice

* 1 Ohm transimpedance reads the lane current as a voltage
hsense noise_out 0 vsense0 1

.control
op
let current = i(vsense0)*1e6
echo "noise_dc 0 $&current"
noise v(noise_out) vdd dec 20 1k 10meg 1
setplot noise2
let rms = onoise_total*1e6
echo "noise_rms 0 $&rms"

* integrated noise of every source, for the post script
print all > noise_summary.txt
.endc
.end
