* lna60_model: the three stage modules, the core's own passives, its extracted wiring and the network
.subckt lna60_model rfin rfout

* Supply and ground are one node, so every node sits at 0 V and each stage module works
* about its own bias.
xnetwork 0 0 rfin rfout in fb x y xs s o lna60_network

* main stage
nq1 x in 0 0 q1_stage
xcf in fb 0 cap_rfcmim w=12u l=12u wfeed=12u
* The feeds end on their references, which are taken as ground here.
xfeed1 in 0 0 rppd w=0.5u l=7.6u

* auxiliary stage
xca in base2 0 cap_rfcmim w=14u l=14u wfeed=14u
nq2 y base2 0 0 q2_stage
xfeed2 base2 0 0 rppd w=0.5u l=7.6u

* summing stage
xcx xs s 0 cap_rfcmim w=14u l=14u wfeed=14u
xcy y s 0 cap_rfcmim w=14u l=14u wfeed=14u
nq3 o base3 s 0 q3_stage
xfeed3 base3 0 0 rppd w=0.5u l=1.69u
xbypass1 base3 0 0 cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass2 base3 0 0 cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass3 base3 0 0 cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass4 base3 0 0 cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass5 base3 0 0 cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass6 base3 0 0 cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass7 base3 0 0 cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass8 base3 0 0 cap_rfcmim w=9.2u l=9.2u wfeed=8u

* wiring of the extracted core, to ground and between the RF nets
xwiring in fb x y xs s o base2 base3 lna60_wiring
.ends lna60_model
