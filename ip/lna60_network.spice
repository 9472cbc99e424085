* lna60_network: lines, coils and matching networks around the core
.include tline.spice
.include coil.spice

.subckt lna60_network vdd vss rfin rfout in fb x y xs s o

* input match
xlin rfin vss coil l=90p     ; shunt leg of the high-pass match, grounds rfin at DC
xcin rfin in cap_cmim w=12.7u l=12.7u     ; 244 fF, series leg and DC block, centred so 30 fF more at in still holds S11

* feedback from the main collector
xfeedback x fb vss tline z0=88 deg=64     ; b of 0.12 at -80 degrees, sets the match

* x branch into the summing node
xlxs x xs coil l=75p     ; keeps the branch inductive at 60 GHz, Cx is only a DC block

* collector and emitter coils
xlx x vdd coil l=400p     ; tunes the main collector
xly y vdd coil l=375p     ; choke, sends Q2's current into s
xlo o vdd coil l=155p     ; first output resonator, with Q3's extracted collector node and the coupling MIM
xls s vss coil l=400p     ; resonates Q3's emitter node

* double-tuned output match
xdamp o vdd vss rppd w=0.5u l=2.1u     ; 1.2 kohm, lowers the first resonator's Q so the match holds at every corner
xcc o rfout cap_cmim w=3.6u l=3.6u     ; 20 fF, couples the resonators and blocks DC
xlrf rfout vss coil l=45p     ; second resonator, a small coil because the 50 ohm port loads it directly
xcrf rfout vss cap_cmim w=9.2u l=9.2u     ; 129 fF, tunes the second resonator

* pads and the line stub at xs
xwrfin rfin vss cparasitic c=3f
xwrfout rfout vss cparasitic c=3f
xwxs xs vss cparasitic c=3f
.ends lna60_network
