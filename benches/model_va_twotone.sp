* model_va_twotone: the lna60 model in a two-tone transient at 59.5 and 60.5 GHz
.include ip/lna60_network.spice
.include model/lna60_model.spice
.include stage_models.param
.include model_wiring.spice

* ptone is the available power of each tone in dBm, etone its peak EMF
.param ptone=-45 etone={sqrt(8*50*1m*pow(10, ptone/10))}
.param tstep=0.2p tstop=2.4n

vlow emf mid dc 0 sin(0 {etone} 59.5g)
vhigh mid 0 dc 0 sin(0 {etone} 60.5g)
rsource emf rfin 50
rload rfout 0 50

xlna rfin rfout lna60_model
.save v(emf) v(rfout)

* the transistors' run's integration, steps and tolerances
.option method=trap trtol=1000 reltol=1e-6 vntol=1e-8 abstol=1e-14
.tran {tstep} {tstop} 0 {tstep}

.control
pre_osdi hbt_stage.osdi
run
wrdata twotone.dat v(emf) v(rfout)
.endc

.end
