* model_twotone: lna60 two-tone transient at 59.5 and 60.5 GHz, for the model's cubic term
.include ip/lna60_core.spice
.include ip/lna60_network.spice

* ptone is the available power of each tone in dBm, etone its peak EMF
.param ptone=-45 etone={sqrt(8*50*1m*pow(10, ptone/10))}
.param tstep=0.2p tstop=2.4n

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

* two tones 1 GHz apart in series, from 50 ohm into 50 ohm
vlow emf mid dc 0 sin(0 {etone} 59.5g)
vhigh mid 0 dc 0 sin(0 {etone} 60.5g)
rsource emf rfin 50
rload rfout 0 50

xcore vdd vss irefpin pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

* Q3's collector-emitter voltage, since device probes do not reach into the extracted core.
* Q1 and Q2 have their emitters on vss, so v(x) and v(y) are theirs.
bvce3 vce3 0 v=v(o)-v(s)
.save v(emf) v(rfout) v(x) v(y) v(vce3)

* Trap integration, since gear damps the 60 GHz tanks. trtol=1000 holds the step at
* tstep, so all periods are sampled alike. With reltol=1e-6 the solver's own error lies
* 40 dB under IM3 at -45 dBm, where 1e-5 moved IIP3 by 0.25 dB. vntol=1e-9 and
* abstol=1e-15 stopped the first timepoint at ss_hot, and 1e-8 and 1e-14 still lie
* about 70 dB under IM3. KLU is left out, because its operating point failed at ss_cold.
.option method=trap trtol=1000 reltol=1e-6 vntol=1e-8 abstol=1e-14
.tran {tstep} {tstop} 0 {tstep}

.control
run
let vce_q1 = vecmax(v(x))
let vce_q2 = vecmax(v(y))
let vce_q3 = vecmax(v(vce3))
print vce_q1 vce_q2 vce_q3
wrdata twotone.dat v(emf) v(rfout)
.endc

.end
