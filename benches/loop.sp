* loop: the main stage's A, b, A b and input capacitance at 60 GHz, and its return ratio from 1 to 200 GHz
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
xnetwork vdd vss rfin rfout match fbline x y xs s o lna60_network
vmatch match in dc 0

* loop break at fb: series voltage and shunt current injection, both idle until the sweep
vloop fb fbline dc 0 ac 0
iloop 0 fbline dc 0 ac 0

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

* return ratio, voltage injection then current injection
alter iprobe acmag=0
alter vloop acmag=1
ac lin 200 1g 200g
alter vloop acmag=0
alter iloop acmag=1
ac lin 200 1g 200g

* rfmeasure.loop_report forms T from these, for a unit injection in each sweep
let vfb_re = real(ac4.v(fb))
let vfb_im = imag(ac4.v(fb))
let vline_re = real(ac4.v(fbline))
let vline_im = imag(ac4.v(fbline))
let iloop_re = real(ac5.i(vloop))
let iloop_im = imag(ac5.i(vloop))
set wr_singlescale
set wr_vecnames
wrdata loop.dat vfb_re vfb_im vline_re vline_im iloop_re iloop_im
quit
.endc
.end
