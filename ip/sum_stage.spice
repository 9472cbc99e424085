* Folded common-base summing stage (Q3)
.subckt sum_stage xs y s o ref vss

* DC blocks into the summing node
xcx xs s cap_cmim w=14u l=14u     ; 294 fF, x branch stays inductive
xcy y s cap_cmim w=14u l=14u     ; 294 fF

* RF device
xq3 o base s vss npn13G2 Nx=8     ; 1.8 mA at 0.23 mA an emitter
xfeed ref base vss rppd w=0.5u l=1.69u     ; 1 kohm
xbypass base vss cap_cmim w=26u l=26u     ; 1 pF, base grounded at 60 GHz

* one-emitter reference
xqref ref bref eref vss npn13G2 Nx=1     ; RF device's current density
xrref ref bref vss rppd w=0.5u l=15.48u     ; 8 kohm, eight times the feed
xrem eref vss vss rppd w=10u l=2.83u     ; 80 ohm, eight times the 400 pH emitter coil's 10 ohm
.ends sum_stage
