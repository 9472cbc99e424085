# Well tap against the derived buried layer

The first test cell for the layout script failed NBL.a (minimum nBuLay width 1.0 um) at a 1 um ntap1 placed near the corner of a larger NWell. The tap draws its own nBuLay, 0.24 um beyond its active area, and the kit's deck ORs that with a buried layer it derives from every wide NWell, which is the well shrunk by about 1 um. The tap's square overlapped the derived layer only at one corner, so the union had two inner corners 0.76 um apart on the diagonal, and the width check flagged them. Every ntap1 in the script now sits at least 1.3 um inside its well on all sides, so its nBuLay lies wholly within the derived one.
