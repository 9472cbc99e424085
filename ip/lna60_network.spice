* lna60_network: lines, coils and matching networks around the core
.include winding.spice
.include tline.spice
.include coil.spice

.subckt lna60_network vdd vss rfin rfout in fb x y xs s o params: metal=1

* Coil and line DC resistances are those of their drawn TopMetal2 (about 10 mohm a square).
* metal scales them all together, for the bias checks against the metal's resistance.

* input match
xlin rfin vss coil l=60.3p rdc={0.18*metal}     ; shunt leg of the high-pass match, grounds rfin at DC
xcin rfin in vss cap_rfcmim w=14.04u l=14.04u wfeed=10u     ; 298 fF, series leg and DC block

* feedback from the main collector
xfeedback x fbend vss tline z0=104 deg=50 rdc={1.28*metal}     ; sets b and the input match
xrfb fbend fb vss rppd w=40u l=0.5u     ; 5 ohm in series with the line

* x branch into the summing node
xlxs x xs coil l=68p rdc={0.18*metal}     ; keeps the branch inductive at 60 GHz, Cx is only a DC block

* collector coils
* The short feedback line puts the loop's -180 degree point near 90 to 100 GHz, where Q1 has
* less gain, so the main tank needs only light damping.
xlx x vdd coil l=400p rdc={0.6*metal}     ; tunes the main collector
xdampx x vdd vss rppd w=0.5u l=10u     ; 5.3 kohm
xly y vdd coil l=310p rdc={0.5*metal}     ; choke, sends Q2's current into s
xlo o vdd coil l=161.9p rdc={0.3*metal}     ; first output resonator, with Q3's five collectors and the coupling MIM

* Q3's emitter and its DC degeneration
* 15.4 ohm under Ls and Ls's own 0.25 ohm drop about 28 mV at 1.8 mA against 48 mV across
* 216 ohm under Q3's reference, which sets Q3's five emitters at 1.55 times the reference's
* density. Eight small RF MIMs ground the bottom of Ls above a few GHz, each self-resonating
* near 175 GHz.
xls s sdeg coil l=200p rdc={0.25*metal}     ; resonates Q3's emitter node with Ly, a little above the band
xrdeg sdeg vss vss rppd w=13u l=0.5u     ; 15.4 ohm
xcdeg1 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg2 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg3 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg4 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg5 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg6 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg7 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u
xcdeg8 sdeg vss vss cap_rfcmim w=9.2u l=9.2u wfeed=8u

* double-tuned output match
xdamp o vdd vss rppd w=0.5u l=1.905u     ; 1.13 kohm, lowers the first resonator's Q so the match holds at every corner
xcc o rfout cap_cmim w=3.713u l=3.713u     ; 21 fF, under the RF model's 7 um, about 4 pH of plate and feed
xlrf rfout vss coil l=55.3p rdc={0.2*metal}     ; second resonator, a small coil because the 50 ohm port loads it directly
xcrf rfout vss vss cap_rfcmim w=7.74u l=7.74u wfeed=6.54u     ; 91 fF, tunes the second resonator; the feed is 1.2 um narrower than the plate

* wiring at rfin, rfout and xs
xwrfin rfin vss cparasitic c=3f
xwrfout rfout vss cparasitic c=3f
xwxs xs vss cparasitic c=3f
.ends lna60_network
