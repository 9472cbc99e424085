* Auxiliary common-emitter stage (Q2)
.subckt aux_stage in y ref vss

* input coupling
xca in base vss cap_rfcmim w=14u l=14u wfeed=14u     ; 294 fF, passes 85% of v(in), full-width feed

* RF device
xq2 y base vss vss npn13G2 Nx=6     ; 1.8 mA at 0.3 mA an emitter
xfeed ref base vss rppd w=0.5u l=7.6u     ; 4 kohm

* one-emitter reference
xqref ref bref vss vss npn13G2 Nx=1     ; RF device's current density
xrref ref bref vss rppd w=0.5u l=47u     ; 24 kohm, six times the feed
.ends aux_stage
