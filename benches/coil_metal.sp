* coil_metal: Q3's current while the coils' DC resistance runs from a quarter to four times its value
.include ip/lna60_core.spice
.include ip/lna60_network.spice

vsupply vdd 0 {vdd}
vground vss 0 0
iiref 0 irefpin 50u
rpd pd 0 2k
rtesten test_en 0 2k
rsel0 sel0 0 2k
rsel1 sel1 0 2k
rsel2 sel2 0 2k
rselhi sel_hi 0 2k
rsource rfin 0 50
rload rfout 0 50

xcore vdd vss irefpin pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

.control
op
let nominal = -i(l.xnetwork.xlo.xwinding.louter)

alterparam lna60_network metal=0.25
reset
op
let low = -i(l.xnetwork.xlo.xwinding.louter)

alterparam lna60_network metal=4
reset
op
let high = -i(l.xnetwork.xlo.xwinding.louter)

* each op is a plot of its own
let ic_q3_ma = 1000*op1.nominal
let q3_low_pct = 100*(op2.low/op1.nominal - 1)
let q3_high_pct = 100*(high/op1.nominal - 1)
let q3_shift_pct = max(abs(q3_low_pct), abs(q3_high_pct))
print ic_q3_ma q3_low_pct q3_high_pct q3_shift_pct
.endc
.end
