"""SKY130 MIM capacitor rules."""
from __future__ import annotations

# --- GDS layers: the kit's, kept with the other layers ------------------------------------
from .sky130 import CAPM, LABEL, LEF_NAME, MET3, MET4, PIN, VIA3  # noqa: E402,F401

# --- design rules, nm ---------------------------------------------------------------------
# MIM capacitor (capm)
CAPM_1 = 1000              # least capm width
CAPM_2A = 840              # capm to capm spacing
CAPM_2B = 1200             # spacing between separate bottom plates (one shared sheet here)
CAPM_3 = 140               # met3 enclosure of capm
CAPM_4 = 140               # capm enclosure of via3
CAPM_5 = 140               # capm to via3 spacing (a via3 outside the top plate)
CAPM_11 = 500              # capm to met3 that does not lie under it
# via 3
VIA3_1 = 200               # via3 size (a square)
VIA3_2 = 200               # via3 to via3 spacing
VIA3_4 = 60                # met3 enclosure of via3
VIA3_5 = 90                # met3 enclosure of via3 on two adjacent edges
# metal 3
M3_1 = 300                 # met3 width
M3_2 = 300                 # met3 spacing
# metal 4
M4_1 = 300                 # met4 width
M4_2 = 300                 # met4 spacing
M4_3 = 65                  # met4 enclosure of via3
M4_4A = 240_000            # least met4 area, nm^2 (0.24 um^2)
M4_5A = 400                # spacing of met4 within 0.4 um of met4 wider than 3 um
M4_5B = 400                # spacing to met4 wider than 3 um
