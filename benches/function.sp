* function: lna60 powered up from a supply ramp, amplifying a -40 dBm 60 GHz tone
.include ip/lna60_core.spice
.include ip/lna60_network.spice

.param tramp=10n trelease=50n ttone=500n tstop={ttone+1n} tsettle={ttone+0.5n}

* supply ramp through the bench's own source resistance
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 0.05
vground vss 0 0

* 50 uA bench reference, on with the supply
iiref 0 irefpin pwl(0 0 {tramp} 50u)
riref irefpin 0 10meg
ciref irefpin 0 1p

* pd held high through the ramp, then released
vpd pdsrc 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+100p} 0)
rpd pdsrc pd 1k

* test inputs held low by the idle tester
rtesten test_en 0 10k
rsel0 sel0 0 10k
rsel1 sel1 0 10k
rsel2 sel2 0 10k
rselhi sel_hi 0 10k

* -40 dBm available from 50 ohm: 6.325 mV peak EMF
vtone emf 0 dc 0 sin(0 6.3246m 60g {ttone})
rsource emf rfin 50
rload rfout 0 50

xcore vdd vss irefpin pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

* collector currents in the collector coils, outside the core
.save v(emf) v(rfout) v(supply) i(vsupply) v(x) v(y) v(vce3)
.save l.xnetwork.xlx.xwinding.louter#branch l.xnetwork.xly.xwinding.louter#branch l.xnetwork.xlo.xwinding.louter#branch

* Trap integration for this deck alone, since gear damps the 60 GHz tanks and
* read the tone 0.35 dB under S21. The wake runs at up to 1 ns a step, and
* trtol=1 holds the tone's steps near a fortieth of a period, where the gain
* agrees with S21 within 0.1 dB. The bias settles to 1e-4 by 400 ns.
.option method=trap trtol=1
.tran 1p {tstop} {tsettle} 1n

* largest collector-emitter voltage, signal included
bvce3 vce3 0 v=v(o)-v(s)

.control
run
let tend = time[length(time)-1]
let tfrom = time[0]

* DC power and stage currents over the saved half nanosecond
meas tran isupply avg i(vsupply) from=$&tfrom to=$&tend
meas tran vsource avg v(supply) from=$&tfrom to=$&tend
meas tran iq1 avg i(l.xnetwork.xlx.xwinding.louter) from=$&tfrom to=$&tend
meas tran iq2 avg i(l.xnetwork.xly.xwinding.louter) from=$&tfrom to=$&tend
meas tran iq3 avg i(l.xnetwork.xlo.xwinding.louter) from=$&tfrom to=$&tend
let pdc_mw = -isupply*vsource*1000
let ic_q1_ma = -iq1*1000
let ic_q2_ma = -iq2*1000
let ic_q3_ma = -iq3*1000

* collectors over the whole saved window
let vce = vector(3)
let vce[0] = vecmax(v(x))
let vce[1] = vecmax(v(y))
let vce[2] = vecmax(v(vce3))
let vce_max_v = vecmax(vce)
print pdc_mw ic_q1_ma ic_q2_ma ic_q3_ma vce_max_v
wrdata function.dat v(emf) v(rfout)
quit
.endc
.end
