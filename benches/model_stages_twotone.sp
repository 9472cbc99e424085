* model_stages_twotone: Q1, Q2 and Q3 alone at the amplifier's bias, two tones at each base
.include stage_bias.param

* vtone is each tone's peak at the base, set again for the second run. The collectors sit on
* their DC sources, so VCE stays at the amplifier's operating point whatever the drive.
.param vtone=5m

* Q1, ten one-emitter instances
vref1 ref1 0 {v_ref1}
xqref1 ref1 bref1 0 0 npn13G2 Nx=1
xrref1 ref1 bref1 0 rppd w=0.5u l=78.5u
xfeed1 ref1 feed1 0 rppd w=0.5u l=7.6u
lbase1 feed1 b1 1u
cbase1 drive1 b1 1n
vlow1 drive1 mid1 dc 0 sin(0 {vtone} 58g)
vhigh1 mid1 0 dc 0 sin(0 {vtone} 62g)
vic1 c1 0 {v_x}
xq1a c1 b1 0 0 npn13G2 Nx=1
xq1b c1 b1 0 0 npn13G2 Nx=1
xq1c c1 b1 0 0 npn13G2 Nx=1
xq1d c1 b1 0 0 npn13G2 Nx=1
xq1e c1 b1 0 0 npn13G2 Nx=1
xq1f c1 b1 0 0 npn13G2 Nx=1
xq1g c1 b1 0 0 npn13G2 Nx=1
xq1h c1 b1 0 0 npn13G2 Nx=1
xq1i c1 b1 0 0 npn13G2 Nx=1
xq1j c1 b1 0 0 npn13G2 Nx=1

* Q2, six one-emitter instances
vref2 ref2 0 {v_ref2}
xqref2 ref2 bref2 0 0 npn13G2 Nx=1
xrref2 ref2 bref2 0 rppd w=0.5u l=47u
xfeed2 ref2 feed2 0 rppd w=0.5u l=7.6u
lbase2 feed2 b2 1u
cbase2 drive2 b2 1n
vlow2 drive2 mid2 dc 0 sin(0 {vtone} 58g)
vhigh2 mid2 0 dc 0 sin(0 {vtone} 62g)
vic2 c2 0 {v_y}
xq2a c2 b2 0 0 npn13G2 Nx=1
xq2b c2 b2 0 0 npn13G2 Nx=1
xq2c c2 b2 0 0 npn13G2 Nx=1
xq2d c2 b2 0 0 npn13G2 Nx=1
xq2e c2 b2 0 0 npn13G2 Nx=1
xq2f c2 b2 0 0 npn13G2 Nx=1

* Q3, five one-emitter instances with the emitter held at v(s)
vref3 ref3 0 {v_ref3}
xqref3 ref3 bref3 eref3 0 npn13G2 Nx=1
xrref3 ref3 bref3 0 rppd w=0.5u l=15.48u
xrem3 eref3 0 0 rppd w=10u l=8.05u
xfeed3 ref3 feed3 0 rppd w=0.5u l=1.69u
lbase3 feed3 b3 1u
cbase3 drive3 b3 1n
vlow3 drive3 mid3 dc 0 sin(0 {vtone} 58g)
vhigh3 mid3 0 dc 0 sin(0 {vtone} 62g)
vic3 c3 0 {v_o}
vemitter3 e3 0 {v_s}
xq3a c3 b3 e3 0 npn13G2 Nx=1
xq3b c3 b3 e3 0 npn13G2 Nx=1
xq3c c3 b3 e3 0 npn13G2 Nx=1
xq3d c3 b3 e3 0 npn13G2 Nx=1
xq3e c3 b3 e3 0 npn13G2 Nx=1

.save v(b1) v(b2) v(b3) i(vic1) i(vic2) i(vic3)

* the amplifier's two-tone integration and tolerances
.option method=trap trtol=1000 reltol=1e-6 vntol=1e-8 abstol=1e-14

.control
tran 0.2p 0.6n 0 0.2p
let ic1 = -i(vic1)
let ic2 = -i(vic2)
let ic3 = -i(vic3)
wrdata stages_twotone_low.dat v(b1) ic1 v(b2) ic2 v(b3) ic3
alterparam vtone=10m
reset
tran 0.2p 0.6n 0 0.2p
let ic1 = -i(vic1)
let ic2 = -i(vic2)
let ic3 = -i(vic3)
wrdata stages_twotone_high.dat v(b1) ic1 v(b2) ic2 v(b3) ic3
.endc

.end
