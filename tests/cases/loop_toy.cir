* loop_toy: a transconductor closed by an RC ladder, broken and probed as benches/loop.sp does
.param gm=80m

* amplifier output, a Norton source loaded by ra and ca
gamp fbline 0 n2 0 {gm}
ra fbline 0 100
ca fbline 0 30f

* feedback ladder from the break back to the transconductor's input
r1 fb n1 50
c1 n1 0 50f
r2 n1 n2 100
c2 n2 0 20f

* loop break
vloop fb fbline dc 0 ac 0
iloop 0 fbline dc 0 ac 0

.control
alter vloop acmag=1
ac lin 200 1g 200g
alter vloop acmag=0
alter iloop acmag=1
ac lin 200 1g 200g

let vfb_re = real(ac1.v(fb))
let vfb_im = imag(ac1.v(fb))
let vline_re = real(ac1.v(fbline))
let vline_im = imag(ac1.v(fbline))
let iloop_re = real(ac2.i(vloop))
let iloop_im = imag(ac2.i(vloop))
set wr_singlescale
set wr_vecnames
wrdata loop.dat vfb_re vfb_im vline_re vline_im iloop_re iloop_im
.endc
.end
