* sparams: lna60 S-parameters from 1 to 200 GHz between 50 ohm ports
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

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xcore vdd vss irefpin pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

.csparam Rbase=50

.control
op
* collector currents, read in the collector coils outside the core
let ic_q1_ma = -1000*i(l.xnetwork.xlx.xwinding.louter)
let ic_q2_ma = -1000*i(l.xnetwork.xly.xwinding.louter)
let ic_q3_ma = -1000*i(l.xnetwork.xlo.xwinding.louter)
print ic_q1_ma ic_q2_ma ic_q3_ma
* 0.5 GHz steps, so that the band's extremes are read and not stepped over
sp lin 399 1g 200g
wrs2p lna60.s2p
.endc

.end
