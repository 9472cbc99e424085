* quiet: ringing of the lna60 after 1 ps current kicks at in, x, s and o, from the settled operating point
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

* quiet 50 ohm source and load
rsource rfin 0 50
rload rfout 0 50

xcore vdd vss irefpin pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

* 1 mA for 1 ps into each node, 50 ps apart so that no kick can cancel another's mode
ikickin 0 in pulse(0 1m 100p 0.1p 0.1p 0.9p 10n)
ikickx 0 x pulse(0 1m 150p 0.1p 0.1p 0.9p 10n)
ikicks 0 s pulse(0 1m 200p 0.1p 0.1p 0.9p 10n)
ikicko 0 o pulse(0 1m 250p 0.1p 0.1p 0.9p 10n)

.save v(in) v(x) v(s) v(o)

* Trap integration, because gear damps the tanks and would hide a weakly damped mode.
* The 0.2 ps step holds a 200 GHz mode at 25 points a period. KLU took 236 s against 282 s
* at tt for the same decay to 0.002 dB (signoff sim, 23 December 2026).
* The record ends at 1.5 ns, the shortest that keeps the report's two 0.5 ns windows apart.
* A slowly decaying mode has less time to fall there than on the earlier 5 ns record, so the
* 40 dB bar is the stricter for it.
.option method=trap klu
.tran 0.2p 1.5n 0 0.2p

.control
run
set wr_singlescale
set wr_vecnames
wrdata quiet.dat v(in) v(x) v(s) v(o)
quit
.endc
.end
