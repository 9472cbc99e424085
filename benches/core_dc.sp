* core_dc: stage reference currents and the comparator current of the core, against nominal
.include ip/lna60_core.spice
.include ip/lna60_network.spice

vsupply vdd 0 {vdd}
vground vss 0 0
iiref 0 iref 50u

* tester pins through their driver resistance, test_en driven by vtest
vtest testsrc 0 0
rtesten testsrc test_en 2k
rpd pd 0 2k
rsel0 sel0 0 2k
rsel1 sel1 0 2k
rsel2 sel2 0 2k
rselhi sel_hi 0 2k
rsource rfin 0 50
rload rfout 0 50

xcore vdd vss iref pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

* unit rppd of the sense and divider strings at this corner, 50 uA through it
* It has no mismatch run, so it reads the same sheet resistance as the core's units.
iunit 0 unit 50u
xunit unit vss vss rppd w=2u l=5.9u

.control
* normal mode: RF collector currents, read in the coils outside the core
op
let ic_q1_ma = -1000*i(l.xnetwork.xlx.xwinding.louter)
let ic_q2_ma = -1000*i(l.xnetwork.xly.xwinding.louter)
let ic_q3_ma = -1000*i(l.xnetwork.xlo.xwinding.louter)
print ic_q1_ma ic_q2_ma ic_q3_ma

* test mode: each leg feeds its sense diode, and the comparator runs
* Device probes don't reach into the extracted core (its MOS devices are renumbered), so
* every current here comes from a drop across the rppd strings. A sense mirror copies its leg at 10 fingers to the diode's 59,
* 64 or 49.
alter vtest dc = $&vdd
op
let runit = (v(unit) - v(vss))/50e-6
let comparator = (v(vdd) - v(xcore.xwindow.edge_hi))/(6*runit)
let sense1 = (v(vdd) - v(xcore.xwindow.sense1))/(5*runit)
let sense2 = (v(vdd) - v(xcore.xwindow.sense2))/(5*runit)
let sense3 = (v(vdd) - v(xcore.xwindow.sense3))/(5*runit)
let leg1 = sense1*59/10
let leg2 = sense2*64/10
let leg3 = sense3*49/10
let comparator_ua = 1e6*comparator
let leg1_ua = 1e6*leg1
let leg2_ua = 1e6*leg2
let leg3_ua = 1e6*leg3

* sense copies against the window's centre, the self-test's systematic error
let offset = vector(3)
let offset[0] = sense1/comparator - 1
let offset[1] = sense2/comparator - 1
let offset[2] = sense3/comparator - 1
let window_offset_pct = 100*vecmax(abs(offset))

* errors against nominal, in percent
let error = vector(4)
let error[0] = 100*(leg1/268e-6 - 1)
let error[1] = 100*(leg2/291e-6 - 1)
let error[2] = 100*(leg3/223e-6 - 1)
let error[3] = 100*(comparator/45.45e-6 - 1)
let bias_error_pct = vecmax(abs(error))
print leg1_ua leg2_ua leg3_ua comparator_ua window_offset_pct
print bias_error_pct
.endc

.end
