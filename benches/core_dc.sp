* core_dc: stage reference currents of the core in normal mode, their test-mode copies and the comparator current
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

* rppd of the core's geometries at this corner, 50 uA through each
* They have no mismatch run, so they read the same sheet resistance as the core's own.
iunit 0 unit 50u
xunit unit vss vss rppd w=2u l=6.545u
ifeed 0 feed 50u
xfeed feed vss vss rppd w=0.5u l=7.6u
ifeed3 0 feed3 50u
xfeed3 feed3 vss vss rppd w=0.5u l=1.69u

.control
* normal mode: RF collector currents, read in the coils outside the core
op
let ic_q1_ma = -1000*i(l.xnetwork.xlx.xwinding.louter)
let ic_q2_ma = -1000*i(l.xnetwork.xly.xwinding.louter)
let ic_q3_ma = -1000*i(l.xnetwork.xlo.xwinding.louter)
print ic_q1_ma ic_q2_ma ic_q3_ma

* normal mode: each leg into its reference and the RF bases
* The reference HBTs keep their flattened names in the extracted core (xmain_xqref), which
* the probes spell out because nothing renames them. The RF devices are renumbered, so the
* RF base currents come from the drop across each base feed.
let rfeed = v(feed)/50e-6
let rfeed3 = v(feed3)/50e-6
let normal1 = @q.xcore.xmain_xqref.qnpn13g2[ic] + @q.xcore.xmain_xqref.qnpn13g2[ib] + (v(xcore.ref1) - v(in))/rfeed
let normal2 = @q.xcore.xaux_xqref.qnpn13g2[ic] + @q.xcore.xaux_xqref.qnpn13g2[ib] + (v(xcore.ref2) - v(xcore.xaux.base))/rfeed
let normal3 = @q.xcore.xsum_xqref.qnpn13g2[ic] + @q.xcore.xsum_xqref.qnpn13g2[ib] + (v(xcore.ref3) - v(xcore.xsum.base))/rfeed3
let normal1_ua = 1e6*normal1
let normal2_ua = 1e6*normal2
let normal3_ua = 1e6*normal3
print normal1_ua normal2_ua normal3_ua

* test mode: each leg feeds its sense diode, and the comparator runs
* Device probes don't reach into the extracted core (its MOS devices are renumbered), so
* every current here comes from a drop across the rppd strings. A sense mirror copies its
* leg at 10 fingers to the diode's 59, 64 or 49.
alter vtest dc = $&vdd
op
let runit = (v(unit) - v(vss))/50e-6
let sense1_mv = 1000*(v(vdd) - v(xcore.xwindow.sense1))
let sense2_mv = 1000*(v(vdd) - v(xcore.xwindow.sense2))
let sense3_mv = 1000*(v(vdd) - v(xcore.xwindow.sense3))
let comparator = (v(vdd) - v(xcore.xwindow.edge_hi))/(6*runit)
let leg1 = sense1_mv/(5000*runit)*59/10
let leg2 = sense2_mv/(5000*runit)*64/10
let leg3 = sense3_mv/(5000*runit)*49/10
let comparator_ua = 1e6*comparator
let leg1_ua = 1e6*leg1
let leg2_ua = 1e6*leg2
let leg3_ua = 1e6*leg3
print sense1_mv sense2_mv sense3_mv

* sense copies against the window's centre, the self-test's systematic error
let offset = vector(3)
let offset[0] = leg1*10/59/comparator - 1
let offset[1] = leg2*10/64/comparator - 1
let offset[2] = leg3*10/49/comparator - 1
let window_offset_pct = 100*vecmax(abs(offset))

* test-mode copies and the comparator against nominal, in percent
let error = vector(4)
let error[0] = 100*(leg1/268e-6 - 1)
let error[1] = 100*(leg2/291e-6 - 1)
let error[2] = 100*(leg3/223e-6 - 1)
let error[3] = 100*(comparator/45.45e-6 - 1)
let bias_error_pct = vecmax(abs(error))

* normal-mode currents against nominal and against their copies, in percent
let normal = vector(3)
let normal[0] = 100*(op1.normal1/268e-6 - 1)
let normal[1] = 100*(op1.normal2/291e-6 - 1)
let normal[2] = 100*(op1.normal3/223e-6 - 1)
let normal_error_pct = vecmax(abs(normal))
let copy = vector(3)
let copy[0] = 100*(op1.normal1/leg1 - 1)
let copy[1] = 100*(op1.normal2/leg2 - 1)
let copy[2] = 100*(op1.normal3/leg3 - 1)
let copy1_pct = copy[0]
let copy2_pct = copy[1]
let copy3_pct = copy[2]
let copy_error_pct = vecmax(abs(copy))
print leg1_ua leg2_ua leg3_ua comparator_ua window_offset_pct
print copy1_pct copy2_pct copy3_pct
print bias_error_pct normal_error_pct copy_error_pct
.endc

.end
