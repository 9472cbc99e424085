* model_stages: Q1, Q2 and Q3 alone at the amplifier's bias, Y-parameters from 1 to 120 GHz
.include stage_bias.param

* Each stage's reference node and collector are held at the amplifier's operating point
* (stage_bias.param, from the model_bias run), so the stage carries its own current with
* its own feed. Ideal bias tees keep the feed and the sources out of the ports' Y-parameters.

* Q1, ten one-emitter instances
vref1 ref1 0 {v_ref1}
xqref1 ref1 bref1 0 0 npn13G2 Nx=1
xrref1 ref1 bref1 0 rppd w=0.5u l=78.5u
xfeed1 ref1 feed1 0 rppd w=0.5u l=7.6u
vib1 feed1 tee1 0
lbase1 tee1 b1 1k
cbase1 port1 b1 1
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vic1 supply1 0 {v_x}
lcollector1 supply1 c1 1k
ccollector1 port2 c1 1
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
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
vib2 feed2 tee2 0
lbase2 tee2 b2 1k
cbase2 port3 b2 1
vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
vic2 supply2 0 {v_y}
lcollector2 supply2 c2 1k
ccollector2 port4 c2 1
vport4 port4 0 dc 0 ac 0 portnum 4 z0 50
xq2a c2 b2 0 0 npn13G2 Nx=1
xq2b c2 b2 0 0 npn13G2 Nx=1
xq2c c2 b2 0 0 npn13G2 Nx=1
xq2d c2 b2 0 0 npn13G2 Nx=1
xq2e c2 b2 0 0 npn13G2 Nx=1
xq2f c2 b2 0 0 npn13G2 Nx=1

* Q3, five one-emitter instances with the emitter held at v(s). Q3 works in common base, so
* its emitter is a port as well.
vref3 ref3 0 {v_ref3}
xqref3 ref3 bref3 eref3 0 npn13G2 Nx=1
xrref3 ref3 bref3 0 rppd w=0.5u l=15.48u
xrem3 eref3 0 0 rppd w=10u l=8.05u
xfeed3 ref3 feed3 0 rppd w=0.5u l=1.69u
vib3 feed3 tee3 0
lbase3 tee3 b3 1k
cbase3 port5 b3 1
vport5 port5 0 dc 0 ac 0 portnum 5 z0 50
vic3 supply3 0 {v_o}
lcollector3 supply3 c3 1k
ccollector3 port6 c3 1
vport6 port6 0 dc 0 ac 0 portnum 6 z0 50
vemitter3 supply3e 0 {v_s}
lemitter3 supply3e e3 1k
cemitter3 port7 e3 1
vport7 port7 0 dc 0 ac 0 portnum 7 z0 50
xq3a c3 b3 e3 0 npn13G2 Nx=1
xq3b c3 b3 e3 0 npn13G2 Nx=1
xq3c c3 b3 e3 0 npn13G2 Nx=1
xq3d c3 b3 e3 0 npn13G2 Nx=1
xq3e c3 b3 e3 0 npn13G2 Nx=1

.control
op
let ic_1 = -i(vic1)
let ib_1 = i(vib1)
let ileg_1 = -i(vref1)
let ic_2 = -i(vic2)
let ib_2 = i(vib2)
let ileg_2 = -i(vref2)
let ic_3 = -i(vic3)
let ib_3 = i(vib3)
let ileg_3 = -i(vref3)
print ic_1 ib_1 ileg_1 ic_2 ib_2 ileg_2 ic_3 ib_3 ileg_3
sp dec 20 1g 120g
wrdata stages_sp.dat S_1_1 S_1_2 S_2_1 S_2_2 S_3_3 S_3_4 S_4_3 S_4_4
wrdata stages_sp_q3.dat S_5_5 S_5_6 S_5_7 S_6_5 S_6_6 S_6_7 S_7_5 S_7_6 S_7_7
.endc

.end
