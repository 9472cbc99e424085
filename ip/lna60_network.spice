* lna60_network: lines, coils and matching networks around the core
.include tline.spice
.include coil.spice

.subckt lna60_network vdd vss rfin rfout in fb x y xs s o

* input match
xlin rfin vss coil l=100p     ; shunt leg of the high-pass match, grounds rfin at DC
xcin rfin in cap_cmim w=12.1u l=12.1u     ; 220 fF, series leg and DC block

* feedback from the main collector
xfeedback x fb vss tline z0=88 deg=64     ; b of 0.12 at -80 degrees, sets the match

* x branch into the summing node
xlxs x xs coil l=75p     ; keeps the branch inductive at 60 GHz, Cx is only a DC block

* collector and emitter coils
xlx x vdd coil l=400p     ; tunes the main collector
xly y vdd coil l=375p     ; choke, sends Q2's current into s
xlo o vdd coil l=140p     ; output tank with the match
xls s vss coil l=400p     ; resonates Q3's emitter node

* output match
xcout o rfout cap_cmim w=4.5u l=4.5u     ; 30 fF, series leg and DC block
xlout rfout vss coil l=400p     ; shunt leg, about 160 ohm at o

* pads and the line stub at xs
xwrfin rfin vss cparasitic c=3f
xwrfout rfout vss cparasitic c=3f
xwxs xs vss cparasitic c=3f
.ends lna60_network
