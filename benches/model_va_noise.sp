* model_va_noise: the lna60 model's noise from 50 to 70 GHz from a 50 ohm source at 290 K
.include ip/lna60_network.spice
.include model/lna60_model.spice
.include stage_models.param
.include model_wiring.spice

* ngspice 45 takes a resistor's noise temperature as its instance temp plus TNOM
* (27 C), so temp=-10.15 holds the source at 290 K.
vsignal emf 0 dc 0 ac 1
rsource emf rfin 50 temp=-10.15
rload rfout 0 50 noisy=0

xlna rfin rfout lna60_model

.control
pre_osdi hbt_stage.osdi
noise v(rfout) vsignal lin 21 50g 70g 1
setplot noise1
wrdata model_noise.dat inoise_spectrum onoise_spectrum

* 60 GHz is point 10. Q1's own sources add in power, since the module draws them apart.
let q1_share = onoise_n.xlna.nq1[10]^2/onoise_spectrum[10]^2
print q1_share
.endc

.end
