* model_noise: lna60 noise from 50 to 70 GHz from a 50 ohm source at 290 K, for the model's fit
.include ip/lna60_core.spice
.include ip/lna60_network.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* 50 uA bench reference
iiref 0 irefpin 50u

* idle tester pins held low through their driver resistance
rpd pd 0 2k
rtesten test_en 0 2k
rsel0 sel0 0 2k
rsel1 sel1 0 2k
rsel2 sel2 0 2k
rselhi sel_hi 0 2k

* ngspice 45 takes a resistor's noise temperature as its instance temp plus TNOM
* (27 C), so temp=-10.15 holds the source at 290 K at every corner.
vsignal emf 0 dc 0 ac 1
rsource emf rfin 50 temp=-10.15
rload rfout 0 50 noisy=0

xcore vdd vss irefpin pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

.control
op
noise v(rfout) vsignal lin 21 50g 70g 1
setplot noise1
wrdata circuit_noise.dat inoise_spectrum onoise_spectrum
.endc

.end
