* lna60_network: lines, coils and matching networks around the core
.include winding.spice
.include tline.spice
.include coil.spice

.subckt lna60_network vdd vss rfin rfout in fb x y xs s o params: metal=1

* Coil and line DC resistances are those of their drawn TopMetal2 (about 10 mohm a square).
* metal scales them all together, for the bias checks against the metal's resistance.

* input match
xlin rfin vss coil l=71p rdc={0.2*metal}     ; shunt leg of the high-pass match, grounds rfin at DC
xcin rfin in vss cap_rfcmim w=13u l=13u wfeed=10u     ; 256 fF, series leg and DC block

* feedback from the main collector
xfeedback x fbend vss tline z0=94 deg=61 rdc={1.5*metal}     ; sets b and the input match
xrfb fbend fb vss rppd w=24u l=0.5u     ; 8.3 ohm in series with the line; with Rx gives the loop its gain margin near 110 GHz

* x branch into the summing node
xlxs x xs coil l=75p rdc={0.2*metal}     ; keeps the branch inductive at 60 GHz, Cx is only a DC block

* collector coils
xlx x vdd coil l=400p rdc={0.6*metal}     ; tunes the main collector
xdampx x vdd vss rppd w=0.8u l=0.655u     ; 300 ohm, at least the kit's 0.5 um length, lowers the main tank's Q, so the loop has margin near 110 GHz
xly y vdd coil l=375p rdc={0.6*metal}     ; choke, sends Q2's current into s
xlo o vdd coil l=151p rdc={0.3*metal}     ; first output resonator, with Q3's collector node and the coupling MIM

* Q3's emitter and its DC degeneration
* 26.6 ohm under Ls and Ls's own 0.4 ohm drop about 50 mV at 1.8 mA, copied by 216 ohm under
* Q3's reference, so Q3's current barely follows the coil's metal. Eight small RF MIMs ground
* the bottom of Ls above a few GHz, each self-resonating near 175 GHz.
xls s sdeg coil l=346p rdc={0.4*metal}     ; resonates Q3's emitter node
xrdeg sdeg vss vss rppd w=10u l=0.76u     ; 26.6 ohm
xcdeg1 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg2 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg3 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg4 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg5 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg6 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg7 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg8 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u

* double-tuned output match
xdamp o vdd vss rppd w=0.5u l=2.43u     ; 1.4 kohm, lowers the first resonator's Q so the match holds at every corner
xcc o rfout cap_cmim w=3.64u l=3.64u     ; 20 fF, under the RF model's 7 um, about 4 pH of plate and feed
xlrf rfout vss coil l=44p rdc={0.2*metal}     ; second resonator, a small coil because the 50 ohm port loads it directly
xcrf rfout vss vss cap_rfcmim w=8.8u l=8.8u wfeed=8u     ; 118 fF, tunes the second resonator

* pads and the line stub at xs
xwrfin rfin vss cparasitic c=3f
xwrfout rfout vss cparasitic c=3f
xwxs xs vss cparasitic c=3f
.ends lna60_network
