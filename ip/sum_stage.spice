* Folded common-base summing stage (Q3)
.subckt sum_stage xs y s o ref vss

* DC blocks into the summing node
xcx xs s vss cap_rfcmim w=14u l=14u wfeed=14u     ; 294 fF, x branch stays inductive, full-width feed
xcy y s vss cap_rfcmim w=14u l=14u wfeed=14u     ; 294 fF

* RF device, 1.74 mA at 0.35 mA an emitter
* Five one-emitter instances rather than one Nx 8. The kit draws each instance's area with a
* 10% sigma whatever its Nx, and Q3's collector capacitance tunes the output match, so fewer,
* separate devices leave both its spread and its share of the tank smaller.
xq3a o base s vss npn13G2 Nx=1     ; five draws average to 4.5% sigma
xq3b o base s vss npn13G2 Nx=1
xq3c o base s vss npn13G2 Nx=1
xq3d o base s vss npn13G2 Nx=1
xq3e o base s vss npn13G2 Nx=1
xfeed ref base vss rppd w=0.5u l=1.69u     ; 1 kohm

* base bypass, 1 pF in all
* Eight small caps, each with its own via stacks, resonate above 150 GHz, where a single 1 pF cap resonates near 39 GHz.
xbypass1 base vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u     ; 125 fF
xbypass2 base vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass3 base vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass4 base vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass5 base vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass6 base vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass7 base vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xbypass8 base vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u

* one-emitter reference
xqref ref bref eref vss npn13G2 Nx=1     ; 0.225 mA, Q3 runs at 1.55 times its density
xrref ref bref vss rppd w=0.5u l=15.48u     ; 8 kohm, eight times the feed
xrem eref vss vss rppd w=10u l=8.05u     ; 216 ohm, about 50 mV at the reference's current
.ends sum_stage
