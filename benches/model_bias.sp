* model_bias: lna60 operating point, where the model's stage benches set their own bias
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

vport1 rfin 0 0
rload rfout 0 50

xcore vdd vss irefpin pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

.control
op
* collector currents, read in the collector coils outside the core
let ic_q1 = -i(l.xnetwork.xlx.xwinding.louter)
let ic_q2 = -i(l.xnetwork.xly.xwinding.louter)
let ic_q3 = -i(l.xnetwork.xlo.xwinding.louter)
let v_ref1 = v(xcore.ref1)
let v_ref2 = v(xcore.ref2)
let v_ref3 = v(xcore.ref3)
let v_x = v(x)
let v_y = v(y)
let v_o = v(o)
let v_s = v(s)
print ic_q1 ic_q2 ic_q3 v_ref1 v_ref2 v_ref3 v_x v_y v_o v_s
.endc

.end
