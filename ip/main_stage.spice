* Main common-emitter stage (Q1)
.subckt main_stage in fb x ref vss

* RF device
xq1 x in vss vss npn13G2 Nx=10     ; 2.75 mA at 0.28 mA an emitter, low NFmin
xfeed ref in vss rppd w=0.5u l=7.6u     ; 4 kohm, light load on the input node

* one-emitter reference
xqref ref bref vss vss npn13G2 Nx=1     ; RF device's current density
xrref ref bref vss rppd w=0.5u l=78.5u     ; 40 kohm, ten times the feed

* feedback DC block
xcf in fb vss cap_rfcmim w=12u l=12u wfeed=12u     ; 216 fF, under 13 ohm at 60 GHz, full-width feed
.ends main_stage
