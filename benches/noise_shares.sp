* noise_shares: each HBT's share of the output noise at 60 GHz, on the core's schematic
.include benches/noise.sp

* The extracted core names its devices otherwise, so this deck runs on the schematic only.
.control
setplot noise1

* 60 GHz is point 10 of the noise deck's sweep
* Each RF device is a row of one-emitter instances, whose noise powers add
let q1_power = onoise_q.xcore.xmain.xq1a.qnpn13g2[10]^2 + onoise_q.xcore.xmain.xq1b.qnpn13g2[10]^2 + onoise_q.xcore.xmain.xq1c.qnpn13g2[10]^2 + onoise_q.xcore.xmain.xq1d.qnpn13g2[10]^2 + onoise_q.xcore.xmain.xq1e.qnpn13g2[10]^2
let q1_power = q1_power + onoise_q.xcore.xmain.xq1f.qnpn13g2[10]^2 + onoise_q.xcore.xmain.xq1g.qnpn13g2[10]^2 + onoise_q.xcore.xmain.xq1h.qnpn13g2[10]^2 + onoise_q.xcore.xmain.xq1i.qnpn13g2[10]^2 + onoise_q.xcore.xmain.xq1j.qnpn13g2[10]^2
let q1_share = q1_power/onoise_spectrum[10]^2
let q2_power = onoise_q.xcore.xaux.xq2a.qnpn13g2[10]^2 + onoise_q.xcore.xaux.xq2b.qnpn13g2[10]^2 + onoise_q.xcore.xaux.xq2c.qnpn13g2[10]^2
let q2_power = q2_power + onoise_q.xcore.xaux.xq2d.qnpn13g2[10]^2 + onoise_q.xcore.xaux.xq2e.qnpn13g2[10]^2 + onoise_q.xcore.xaux.xq2f.qnpn13g2[10]^2
let q2_share = q2_power/onoise_spectrum[10]^2
let q3_power = onoise_q.xcore.xsum.xq3a.qnpn13g2[10]^2 + onoise_q.xcore.xsum.xq3b.qnpn13g2[10]^2 + onoise_q.xcore.xsum.xq3c.qnpn13g2[10]^2 + onoise_q.xcore.xsum.xq3d.qnpn13g2[10]^2
let q3_power = q3_power + onoise_q.xcore.xsum.xq3e.qnpn13g2[10]^2
let q3_share = q3_power/onoise_spectrum[10]^2
print q1_share q2_share q3_share
.endc

.end
