# Collector and emitter stacks coupling the RF nodes

The first extraction of the core (`signoff extract signoff/lna60_core.toml`) gave 26.3 fF at s, 13.4 fF at o and 11.1 fF at x, against the wiring budget of 15 fF at each. Of the 26.3 fF at s, 9.3 fF went to o. The collector bar of each RF transistor was stacked up to Metal5 along its whole length, and Q3's emitter up to Metal4, so the two stacks faced each other 0.25 um apart on three metal levels. Q1's collector stack faced its grounded emitter the same way.

The collector now leaves through Metal2 teeth to a bar over the bare upper side of the substrate ring, and from there through one tab to a via stack outside the ring. Q3's emitter leaves on Metal2 at both ends and is stacked up only in the gap beside its reference. The base comb has teeth instead of a full Metal2 strap along the base bar. Extracting the final layout the same way gave 17.7 fF at s (2.2 fF of it to o), 6.9 fF at o and 7.4 fF at x. Stand-alone extractions of the same PCells put about 8.8 fF of the 17.7 fF at s on the plates of Cx and Cy, whose Metal5 bottom plates face the substrate, and about 3.9 fF on Q3's own metal. Both appear as wiring in the extracted netlist, and neither is in the schematic, which leaves about 5 fF for the wires we drew.
