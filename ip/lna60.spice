* lna60: the core with its lines, coils and matching networks
.include lna60_core.spice
.include lna60_network.spice

.subckt lna60 vdd vss rfin rfout iref pd test_en sel0 sel1 sel2 sel_hi cmp
xcore vdd vss iref pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network
.ends lna60
