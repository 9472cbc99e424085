* model_va_sparams: the lna60 model's S-parameters from 50 to 70 GHz between 50 ohm ports
.include ip/lna60_network.spice
.include model/lna60_model.spice
.include stage_models.param
.include model_wiring.spice

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xlna rfin rfout lna60_model

.csparam Rbase=50

.control
pre_osdi hbt_stage.osdi
sp lin 81 50g 70g
wrs2p model.s2p
.endc

.end
