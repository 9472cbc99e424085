* Self-test window comparator
.subckt window_comparator vdd vss test_en sel0 sel1 sel2 sel_hi tst1 tst2 tst3 icmp cmp

* select inverters
xinv0 sel0b sel0 vdd vss sg13g2_inv_1     ; two gates of load
xinv1 sel1b sel1 vdd vss sg13g2_inv_1     ; two gates of load
xinv2 sel2b sel2 vdd vss sg13g2_inv_1     ; two gates of load
xinvhi sel_hib sel_hi vdd vss sg13g2_inv_1     ; two gates of load

* sense diodes and mirrors
* Every NMOS finger here carries 4.5 uA, so diodes and mirrors share one density and one VGS.
xsdiode1 tst1 tst1 vss vss sg13_lv_nmos w=59u l=8u ng=59     ; 0.268 mA, 59 fingers
xsdiode2 tst2 tst2 vss vss sg13_lv_nmos w=64u l=8u ng=64     ; 0.291 mA, 64 fingers
xsdiode3 tst3 tst3 vss vss sg13_lv_nmos w=49u l=8u ng=49     ; 0.223 mA, 49 fingers
xsmirror1 sink1 tst1 vss vss sg13_lv_nmos w=10u l=8u ng=10     ; 45 uA, 80 um2 for matching
xsmirror2 sink2 tst2 vss vss sg13_lv_nmos w=10u l=8u ng=10     ; 45 uA, 80 um2 for matching
xsmirror3 sink3 tst3 vss vss sg13_lv_nmos w=10u l=8u ng=10     ; 45 uA, 80 um2 for matching

* sense resistors, five units to the tap and three more to the mirror
* The three units under each tap bring the mirror's drain down near its diode's VGS. With the
* drain at the tap the mirror read 1.6% high at ss_cold and 2.3% at tt.
xr1a vdd r1a vss rppd w=2u l=6.545u     ; 880 ohm unit, wide for matching, 200 mV across five at 45.4 uA
xr1b r1a r1b vss rppd w=2u l=6.545u     ; same unit
xr1c r1b r1c vss rppd w=2u l=6.545u     ; same unit
xr1d r1c r1d vss rppd w=2u l=6.545u     ; same unit
xr1e r1d sense1 vss rppd w=2u l=6.545u     ; same unit
xr1f sense1 r1f vss rppd w=2u l=6.545u     ; same unit
xr1g r1f r1g vss rppd w=2u l=6.545u     ; same unit
xr1h r1g sink1 vss rppd w=2u l=6.545u     ; same unit
xr2a vdd r2a vss rppd w=2u l=6.545u     ; same unit
xr2b r2a r2b vss rppd w=2u l=6.545u     ; same unit
xr2c r2b r2c vss rppd w=2u l=6.545u     ; same unit
xr2d r2c r2d vss rppd w=2u l=6.545u     ; same unit
xr2e r2d sense2 vss rppd w=2u l=6.545u     ; same unit
xr2f sense2 r2f vss rppd w=2u l=6.545u     ; same unit
xr2g r2f r2g vss rppd w=2u l=6.545u     ; same unit
xr2h r2g sink2 vss rppd w=2u l=6.545u     ; same unit
xr3a vdd r3a vss rppd w=2u l=6.545u     ; same unit
xr3b r3a r3b vss rppd w=2u l=6.545u     ; same unit
xr3c r3b r3c vss rppd w=2u l=6.545u     ; same unit
xr3d r3c r3d vss rppd w=2u l=6.545u     ; same unit
xr3e r3d sense3 vss rppd w=2u l=6.545u     ; same unit
xr3f sense3 r3f vss rppd w=2u l=6.545u     ; same unit
xr3g r3f r3g vss rppd w=2u l=6.545u     ; same unit
xr3h r3g sink3 vss rppd w=2u l=6.545u     ; same unit

* edge divider, 0.8 at four units and 1.2 at six, its mirror eight down like the sense mirrors
xcdiode icmp icmp vss vss sg13_lv_nmos w=10u l=8u ng=10     ; 45 uA, same density as the sense diodes
xcmirror sinkc icmp vss vss sg13_lv_nmos w=10u l=8u ng=10     ; 45 uA, 1:1
xda vdd da vss rppd w=2u l=6.545u     ; same unit
xdb da db vss rppd w=2u l=6.545u     ; same unit
xdc db dc vss rppd w=2u l=6.545u     ; same unit
xdd dc edge_lo vss rppd w=2u l=6.545u     ; same unit
xde edge_lo de vss rppd w=2u l=6.545u     ; same unit
xdf de edge_hi vss rppd w=2u l=6.545u     ; same unit
xdg edge_hi dg vss rppd w=2u l=6.545u     ; same unit
xdh dg sinkc vss rppd w=2u l=6.545u     ; same unit

* input muxes
xtgn1 sense1 sel0 plus vss sg13_lv_nmos w=1u l=0.13u     ; minimum, drives a gate only
xtgp1 sense1 sel0b plus vdd sg13_lv_pmos w=2u l=0.13u     ; passes the high common mode
xtgn2 sense2 sel1 plus vss sg13_lv_nmos w=1u l=0.13u     ; minimum, drives a gate only
xtgp2 sense2 sel1b plus vdd sg13_lv_pmos w=2u l=0.13u     ; passes the high common mode
xtgn3 sense3 sel2 plus vss sg13_lv_nmos w=1u l=0.13u     ; minimum, drives a gate only
xtgp3 sense3 sel2b plus vdd sg13_lv_pmos w=2u l=0.13u     ; passes the high common mode
xtgnhi edge_hi sel_hi minus vss sg13_lv_nmos w=1u l=0.13u     ; minimum, drives a gate only
xtgphi edge_hi sel_hib minus vdd sg13_lv_pmos w=2u l=0.13u     ; passes the high common mode
xtgnlo edge_lo sel_hib minus vss sg13_lv_nmos w=1u l=0.13u     ; minimum, drives a gate only
xtgplo edge_lo sel_hi minus vdd sg13_lv_pmos w=2u l=0.13u     ; passes the high common mode

* first stage
xinplus load plus tail vss sg13_lv_nmos w=8u l=2u ng=2     ; 16 um2, about 1.4 mV offset
xinminus first minus tail vss sg13_lv_nmos w=8u l=2u ng=2     ; 16 um2, matched pair
xloadd load load vdd vdd sg13_lv_pmos w=40u l=1u ng=4     ; weak inversion, leaves the pair its VDS
xloadm first load vdd vdd sg13_lv_pmos w=40u l=1u ng=4     ; matched load
xtail tail icmp vss vss sg13_lv_nmos w=10u l=8u ng=10     ; 45 uA from the comparator current

* second stage
xsecond second first vdd vdd sg13_lv_pmos w=80u l=1u ng=8     ; twice the load, balanced at 45 uA
xsink second icmp vss vss sg13_lv_nmos w=10u l=8u ng=10     ; 45 uA
xidle second test_en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; holds cmp low outside test mode

* idle clamps
* Outside test mode the stage muxes are open and the tail is off, so plus and the first stage's
* output would float. They are held at vdd until test_en rises. minus needs no clamp, because
* the low-edge mux stays closed while sel_hi is low and the idle divider sits at vdd.
xclampplus plus test_en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; minimum, only leakage in test mode
xclampfirst first test_en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; minimum, keeps the second stage off
xout cmp second vdd vss sg13g2_inv_1     ; drives the sequencer input
.ends window_comparator
