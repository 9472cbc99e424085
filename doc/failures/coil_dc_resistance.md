# Q3's bias copied the coil's 60 GHz loss

The first coil model put its whole 60 GHz loss in one series resistor, so Ls had 10 ohm at DC as well, and Q3's reference carried 80 ohm under its emitter to copy that drop. A drawn TopMetal2 coil of 400 pH has well under 1 ohm. The design review reproduced Q3 at 2.59 mA with Ls at 2 ohm of DC resistance and at 2.85 mA with 0.5 ohm, against 1.82 mA nominal (tt, schematic), which breaks the power budget and detunes the output match.

Every coil and line section is now a winding with a DC resistance of its own, from its drawn metal, and its skin loss in two R parallel L sections that carry no DC. Q3 gets its DC degeneration from a 26.6 ohm rppd under Ls, bypassed at RF by eight small RF MIMs, and its reference carries 216 ohm. Both drop about 50 mV, so the coil's own 0.4 ohm is a small part of Q3's emitter path. With every coil's DC resistance at a quarter and at four times its value, Q3 moved by at most 3.0% (ff_cold, schematic, `signoff sim crossings/lna60_metal.toml coil_metal --schematic`). The extracted figures are in the crossings record.
