* noise: lna60 noise at 60 GHz from a 50 ohm source at 290 K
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

* Source resistor at 290 K at every corner. ngspice 45 takes a resistor's noise
* temperature as its instance temp plus TNOM (27 C), so temp=-10.15 gives 290 K;
* temp=16.85 would give 317 K.
vsignal emf 0 dc 0 ac 1
rsource emf rfin 50 temp=-10.15

* The load's own noise is no part of the amplifier's noise figure.
rload rfout 0 50 noisy=0

xcore vdd vss irefpin pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

.control
op
* collector currents, read in the collector coils outside the core
let ic_q1_ma = -1000*i(l.xnetwork.xlx.xwinding.louter)
let ic_q2_ma = -1000*i(l.xnetwork.xly.xwinding.louter)
let ic_q3_ma = -1000*i(l.xnetwork.xlo.xwinding.louter)
print ic_q1_ma ic_q2_ma ic_q3_ma

* 50 to 70 GHz in 1 GHz steps for the datasheet's plot. The post script needs a point at
* exactly 60 GHz, which is index 10.
noise v(rfout) vsignal lin 21 50g 70g 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

* NF at 60 GHz from inoise, a cross-check of the post script
let nf_check_db = 10*log10(inoise_spectrum[10]^2/(4*1.380649e-23*290*50))
print nf_check_db
.endc

.end
