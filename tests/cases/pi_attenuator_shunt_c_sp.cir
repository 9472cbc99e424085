Matched 50 ohm pi attenuator with 50 fF across port 2, S-parameters
.include loss.inc
.param zref=50 ratio={10**(loss_db/20)}
.param shunt={zref*(ratio+1)/(ratio-1)} series={zref*(ratio*ratio-1)/(2*ratio)}

v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in 0 {shunt}
r2 in out {series}
r3 out 0 {shunt}
cout out 0 50f
v2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 120 1e9 120e9
let Rbase = 50
wrs2p attenuator.s2p
.endc
.end
