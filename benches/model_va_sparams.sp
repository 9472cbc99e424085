* model_va_sparams: the fitted lna60 model's S-parameters from 50 to 70 GHz between 50 ohm ports
.include lna60_model.params

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

nlna rfin rfout 0 lna60_fitted

.csparam Rbase=50

.control
pre_osdi lna60_model.osdi
sp lin 81 50g 70g
wrs2p model.s2p
.endc

.end
