* Main common-emitter stage (Q1)
.subckt main_stage in fb x ref vss

* RF device, 2.75 mA at 0.28 mA an emitter, low NFmin
* Ten one-emitter instances rather than one Nx 10, because the kit draws each instance's area
* with a 10% sigma whatever its Nx, and Q1's size and current set the input match.
xq1a x in vss vss npn13G2 Nx=1     ; ten draws average to 3.2% sigma
xq1b x in vss vss npn13G2 Nx=1
xq1c x in vss vss npn13G2 Nx=1
xq1d x in vss vss npn13G2 Nx=1
xq1e x in vss vss npn13G2 Nx=1
xq1f x in vss vss npn13G2 Nx=1
xq1g x in vss vss npn13G2 Nx=1
xq1h x in vss vss npn13G2 Nx=1
xq1i x in vss vss npn13G2 Nx=1
xq1j x in vss vss npn13G2 Nx=1
xfeed ref in vss rppd w=0.5u l=7.6u     ; 4 kohm, light load on the input node

* one-emitter reference
xqref ref bref vss vss npn13G2 Nx=1     ; RF device's current density
xrref ref bref vss rppd w=0.5u l=78.5u     ; 40 kohm, ten times the feed

* feedback DC block
xcf in fb vss cap_rfcmim w=12u l=12u wfeed=12u     ; 216 fF, under 13 ohm at 60 GHz, full-width feed
.ends main_stage
