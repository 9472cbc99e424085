* Estimated wire loads of the drawn blocks, for the schematic benches only
* benches/wired_schematic.py adds each <block>_wires body to its block. The drawn
* core carries its own extracted capacitance instead, and LVS takes no ideal element.

.subckt main_stage_wires in fb x ref vss
xwin in vss cparasitic c=6f
xwx x vss cparasitic c=6f
xwfb fb vss cparasitic c=3f
.ends main_stage_wires

.subckt aux_stage_wires in y ref vss
xwbase base vss cparasitic c=3f
xwy y vss cparasitic c=5f
.ends aux_stage_wires

.subckt sum_stage_wires xs y s o ref vss
xws s vss cparasitic c=5f
xwo o vss cparasitic c=5f
xwbase base vss cparasitic c=3f
.ends sum_stage_wires

.subckt bias_wires vdd vss iref pd test_en ref1 ref2 ref3 tst1 tst2 tst3 icmp
xwiref iref vss cparasitic c=10f
xwg1 gate1 vss cparasitic c=10f
xwg2 gate2 vss cparasitic c=10f
xwg3 gate3 vss cparasitic c=10f
xwgc gatec vss cparasitic c=10f
xwr1 ref1 vss cparasitic c=5f
xwr2 ref2 vss cparasitic c=5f
xwr3 ref3 vss cparasitic c=5f
xwt1 tst1 vss cparasitic c=20f
xwt2 tst2 vss cparasitic c=20f
xwt3 tst3 vss cparasitic c=20f
xwc icmp vss cparasitic c=20f
xwtb testbias vss cparasitic c=10f
.ends bias_wires

.subckt window_comparator_wires vdd vss test_en sel0 sel1 sel2 sel_hi tst1 tst2 tst3 icmp cmp
xws1 sense1 vss cparasitic c=10f
xws2 sense2 vss cparasitic c=10f
xws3 sense3 vss cparasitic c=10f
xwlo edge_lo vss cparasitic c=10f
xwhi edge_hi vss cparasitic c=10f
xwicmp icmp vss cparasitic c=10f
xwk1 sink1 vss cparasitic c=5f
xwk2 sink2 vss cparasitic c=5f
xwk3 sink3 vss cparasitic c=5f
xwkc sinkc vss cparasitic c=5f
.ends window_comparator_wires
