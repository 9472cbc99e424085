* noise_shares: each HBT's share of the output noise at 60 GHz, on the core's schematic
.include benches/noise.sp

* The extracted core names its devices otherwise, so this deck runs on the schematic only.
.control
setplot noise1

* 60 GHz is point 10 of the noise deck's sweep
let q1_share = (onoise_q.xcore.xmain.xq1.qnpn13g2[10]/onoise_spectrum[10])^2
let q2_share = (onoise_q.xcore.xaux.xq2.qnpn13g2[10]/onoise_spectrum[10])^2
let q3_share = (onoise_q.xcore.xsum.xq3.qnpn13g2[10]/onoise_spectrum[10])^2
print q1_share q2_share q3_share
.endc

.end
