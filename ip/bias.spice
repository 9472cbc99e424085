* Bias mirrors, power-down and test-mode steering
.subckt bias vdd vss iref pd test_en ref1 ref2 ref3 tst1 tst2 tst3 icmp

* control inverters
xinvpd pdb pd vdd vss sg13g2_inv_1     ; four small pull-up gates
xinvtest testb test_en vdd vss sg13g2_inv_1     ; drives the test switches, slow edges are harmless

* reference diode
xdiode iref iref vss vss sg13_lv_nmos w=10u l=4u ng=5     ; 50 uA in 10 uA fingers, 40 um2 for matching
xpdn iref pd vss vss sg13_lv_nmos w=2u l=0.13u     ; pulls every NMOS gate to vss

* NMOS mirrors into the stage diodes
* Each stage sink has a series NMOS held on, like the enable switch under the comparator's
* sink, so all four sinks see the same drain voltage.
xsink1 on1 iref vss vss sg13_lv_nmos w=10u l=4u ng=5     ; 1:1 with the reference diode
xsink2 on2 iref vss vss sg13_lv_nmos w=10u l=4u ng=5     ; 1:1
xsink3 on3 iref vss vss sg13_lv_nmos w=10u l=4u ng=5     ; 1:1
xon1 gate1 vdd on1 vss sg13_lv_nmos w=10u l=0.13u     ; same as the enable switch
xon2 gate2 vdd on2 vss sg13_lv_nmos w=10u l=0.13u     ; same as the enable switch
xon3 gate3 vdd on3 vss sg13_lv_nmos w=10u l=0.13u     ; same as the enable switch

* stage diodes and power-down pull-ups
xpdiode1 gate1 gate1 vdd vdd sg13_lv_pmos w=176u l=2u ng=11     ; 50 uA in eleven leg fingers, 4.55 uA each
xpdiode2 gate2 gate2 vdd vdd sg13_lv_pmos w=176u l=2u ng=11     ; same diode
xpdiode3 gate3 gate3 vdd vdd sg13_lv_pmos w=176u l=2u ng=11     ; same diode
xpup1 gate1 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; gate to vdd in power-down
xpup2 gate2 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; gate to vdd in power-down
xpup3 gate3 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; gate to vdd in power-down

* stage legs
* A leg finger is the diode's finger, so a ratio changes with ng and w together. The legs
* have 0.2 V of headroom at 1.08 V and -20 C, hence the wide, moderately inverted channel.
xleg1 leg1 gate1 vdd vdd sg13_lv_pmos w=944u l=2u ng=59     ; 0.268 mA, 59 fingers
xleg2 leg2 gate2 vdd vdd sg13_lv_pmos w=1024u l=2u ng=64     ; 0.291 mA, 64 fingers
xleg3 leg3 gate3 vdd vdd sg13_lv_pmos w=784u l=2u ng=49     ; 0.223 mA, 49 fingers

* normal and test steering
xnormal1 ref1 test_en leg1 vdd sg13_lv_pmos w=120u l=0.13u ng=12     ; about 10 mV at 0.27 mA
xnormal2 ref2 test_en leg2 vdd sg13_lv_pmos w=120u l=0.13u ng=12     ; about 10 mV at 0.29 mA
xnormal3 ref3 test_en leg3 vdd sg13_lv_pmos w=120u l=0.13u ng=12     ; about 10 mV at 0.22 mA

* The test switches' gates sit on testbias, about 0.3 V in test mode, so each switch runs in
* saturation as a cascode and holds its leg's drain near the normal-mode one (the reference's
* collector) instead of at the sense diode's VGS. A fully-on switch left the legs 2.7 to 3.6%
* stronger in test mode at 1.08 V and -20 C.
xtest1 tst1 testbias leg1 vdd sg13_lv_pmos w=120u l=0.13u ng=12     ; leg1 within 30 mV of ref1 at ss_cold
xtest2 tst2 testbias leg2 vdd sg13_lv_pmos w=120u l=0.13u ng=12     ; same device
xtest3 tst3 testbias leg3 vdd sg13_lv_pmos w=120u l=0.13u ng=12     ; same device

* comparator current, on in test mode only
xsinkc enable iref vss vss sg13_lv_nmos w=10u l=4u ng=5     ; 1:1 with the reference diode
xgatec gatec test_en enable vss sg13_lv_nmos w=10u l=0.13u     ; opens the copy outside test mode
xpdiodec gatec gatec vdd vdd sg13_lv_pmos w=176u l=2u ng=11     ; same diode as the stages
xpupc gatec pdb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; gate to vdd in power-down
xpuptest gatec test_en vdd vdd sg13_lv_pmos w=2u l=0.13u     ; gate to vdd outside test mode
xlegc legc gatec vdd vdd sg13_lv_pmos w=160u l=2u ng=10     ; 45 uA, ten of the diode's eleven fingers
xtestc icmp testb legc vdd sg13_lv_pmos w=20u l=0.13u ng=2     ; fully on, so the window's centre stays the iref copy

* test switch gate bias, on in test mode only
* testb is at vss in test mode, so testbias sits at the copy's current times the rppd, and it
* follows testb up to vdd outside test mode, where the copy is off.
xtestsource testbias gatec vdd vdd sg13_lv_pmos w=32u l=2u ng=2     ; 9.1 uA, two of the diode's eleven fingers
xtestbias testbias testb vss rppd w=0.5u l=62u     ; 34 kohm, drawn as ten segments

* idle clamps
* Outside test mode the sense diodes and the comparator's diode carry no current, so their
* nodes are held at vss rather than left to leakage.
xclamp1 tst1 testb vss vss sg13_lv_nmos w=1u l=0.13u     ; minimum, off in test mode
xclamp2 tst2 testb vss vss sg13_lv_nmos w=1u l=0.13u     ; minimum
xclamp3 tst3 testb vss vss sg13_lv_nmos w=1u l=0.13u     ; minimum
xclampc icmp testb vss vss sg13_lv_nmos w=1u l=0.13u     ; minimum
.ends bias
