* loop: the main stage's A, b and loop gain A b, and the input node's capacitance, at 60 GHz
.include ip/lna60_core.spice
.include ip/lna60_network.spice

vsupply vdd 0 {vdd}
vground vss 0 0
iiref 0 iref 50u
rpd pd 0 2k
rtesten test_en 0 2k
rsel0 sel0 0 2k
rsel1 sel1 0 2k
rsel2 sel2 0 2k
rselhi sel_hi 0 2k

* source, load and a test current at the main collector
vsignal source 0 dc 0 ac 1
rsource source rfin 50
rload rfout 0 50
iinject 0 x dc 0 ac 0
iprobe 0 in dc 0 ac 0

* the core and its network, with the input match opened by vmatch
xcore vdd vss iref pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout match fb x y xs s o lna60_network
vmatch match in dc 0

.control
* A from the source, v(x) = -A v(in)
ac lin 1 60g 60g
let a = -v(x)/v(in)

* b from a current at x, the path of Q1's collector noise, v(in) = b v(x)
alter vsignal acmag=0
alter iinject acmag=1
ac lin 1 60g 60g
let b = v(in)/v(x)
let loop = ac1.a*b

* capacitance of the input node, the core and the feedback network without the match
alter iinject acmag=0
alter iprobe acmag=1
ac lin 1 60g 60g
let ycore = (1 + i(vmatch))/v(in)
let cin_ff = 1e15*imag(ycore)/(2*pi*60e9)

let a_mag = abs(ac1.a)
let b_mag = abs(ac2.b)
let b_deg = 180/pi*cph(ac2.b)
let ab_mag = abs(ac2.loop)
let ab_deg = 180/pi*cph(ac2.loop)
print a_mag b_mag b_deg ab_mag ab_deg cin_ff
quit
.endc
.end
