# Via arrays that overlap or leave the grid

The first DRC run of the whole core reported 136 V1.a, 272 V1.b and 136 M2.c1 errors along the ground bus under the radio row. Each ground column between the HBTs ran down into the bus with its own Metal1 to Metal2 via array, and the bus had another. Both arrays were centred in their own boxes, so where they overlapped the cuts fell on different pitches and merged into shapes of the wrong size and spacing. The columns now start their cuts 0.3 um above the bus and only their metal overlaps it.

A later run, after the spine corridor was packed, reported V1.a and V2.a at the inverter pins. The corridor's width no longer came out as a multiple of 10 nm, and the pin vias were drawn at an offset of 0.3725 um, half a grid step off the 5 nm grid. Snapping each edge of a cut on its own then gave cuts of 0.185 um and 0.195 um. Cut arrays are now computed in integer database units, devices are placed on the grid, and the inverter pin via sits at 0.37 um.
