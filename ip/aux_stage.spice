* Auxiliary common-emitter stage (Q2)
.subckt aux_stage in y ref vss

* input coupling
xca in base vss cap_rfcmim w=14u l=14u wfeed=14u     ; 294 fF, passes 85% of v(in), full-width feed

* RF device, 1.8 mA at 0.3 mA an emitter, as six one-emitter instances like Q1
xq2a y base vss vss npn13G2 Nx=1     ; six draws average to 4.1% sigma
xq2b y base vss vss npn13G2 Nx=1
xq2c y base vss vss npn13G2 Nx=1
xq2d y base vss vss npn13G2 Nx=1
xq2e y base vss vss npn13G2 Nx=1
xq2f y base vss vss npn13G2 Nx=1
xfeed ref base vss rppd w=0.5u l=7.6u     ; 4 kohm

* one-emitter reference
xqref ref bref vss vss npn13G2 Nx=1     ; RF device's current density
xrref ref bref vss rppd w=0.5u l=47u     ; 24 kohm, six times the feed
.ends aux_stage
