* model_va_noise: the fitted lna60 model's noise from 50 to 70 GHz from a 50 ohm source at 290 K
.include lna60_model.params

* ngspice 45 takes a resistor's noise temperature as its instance temp plus TNOM
* (27 C), so temp=-10.15 holds the source at 290 K.
vsignal emf 0 dc 0 ac 1
rsource emf rfin 50 temp=-10.15
rload rfout 0 50 noisy=0

nlna rfin rfout 0 lna60_fitted

.control
pre_osdi lna60_model.osdi
noise v(rfout) vsignal lin 21 50g 70g 1
setplot noise1
wrdata model_noise.dat inoise_spectrum onoise_spectrum
.endc

.end
