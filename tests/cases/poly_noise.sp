* Thermal noise of a res_high_po resistor
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vin in 0 dc 1 ac 1
xresistor in out 0 sky130_fd_pr__res_high_po_0p69 L=33.8
rload out 0 1meg noisy=0
.control
op
let resistance = 1/(-i(vin)) - 1meg
print resistance
noise v(out) vin lin 1 10k 10k
setplot noise1
* ngspice gives the density in V/rtHz unless sqrnoise is set
let input_noise = inoise_spectrum
print input_noise
.endc
.end
