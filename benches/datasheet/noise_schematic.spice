* noise_schematic.spice   output noise density of one lane, schematic core

vdd vdd 0 dc {vdd} ac 1
.include schematic_lanes.spice
.include ../code32.spice

* 1 Ohm transimpedance reads the lane current as a voltage
hsense noise_out 0 vsense0 1

.control
op
let current = i(vsense0)*1e6
echo "lane_ua = $&current"
noise v(noise_out) vdd dec 20 1k 10meg
set wr_singlescale
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let rms = onoise_total*1e6
echo "rms_ua = $&rms"
.endc
.end
