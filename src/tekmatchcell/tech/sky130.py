"""SKY130 layers and design rules."""
from __future__ import annotations

# --- GDS layers: (layer, datatype) -------------------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)            # MIM capacitor top plate (cap_mim_m3_1)
PR_BOUNDARY = (235, 4)
POLY_RES = (66, 13)        # poly resistor body marker
URPM = (79, 20)            # 2 kohm/sq poly resistor implant (res_xhigh_po)
LVTN = (125, 44)           # low-threshold implant (pfet_01v8_lvt)

# label (text) and pin (rectangle) purposes of the routing layers
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# LEF layer names of the routing layers
LEF_NAME = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4"}

# --- design rules, nm ---------------------------------------------------------------------
# diffusion and tap
DIFFTAP_2 = 420            # least width of a transistor's diffusion (gate width)
DIFFTAP_3 = 270            # diff or tap to diff or tap spacing
DIFFTAP_8 = 180            # n-well enclosure of p+ diffusion
DIFFTAP_10 = 180           # n-well enclosure of n+ tap
# poly
POLY_1A = 150              # least poly width (gate length)
POLY_2 = 210               # poly to poly spacing
POLY_7 = 250               # diffusion extension beyond a gate (source and drain)
POLY_8 = 130               # poly extension beyond diffusion (end cap)
# local interconnect contact
LICON_1 = 170              # licon size
LICON_2 = 170              # licon to licon spacing
LICON_5A = 40              # diffusion enclosure of licon
LICON_5C = 60              # diffusion enclosure of licon in one direction
LICON_8 = 50               # poly enclosure of licon
LICON_8A = 80              # poly enclosure of licon in one direction
LICON_9 = 110              # licon on poly to psdm spacing
LICON_11 = 55              # licon on diffusion to gate spacing
LICON_14 = 190             # licon on poly to diffusion spacing
LICON_15 = 100             # npc enclosure of licon on poly
NPC_4 = 90                 # npc to gate spacing
# local interconnect
LI_1 = 170                 # li width
LI_3 = 170                 # li spacing
LI_5 = 80                  # li enclosure of licon on two opposite edges
LI_6 = 56_100              # least li area, nm^2 (0.0561 um^2)
# metal 1 contact
CT_1 = 170                 # mcon size
CT_2 = 190                 # mcon to mcon spacing
# metal 1
M1_2 = 140                 # met1 spacing
M1_4 = 30                  # met1 enclosure of mcon
M1_5 = 60                  # met1 enclosure of mcon on two opposite edges
# via 1
VIA_1A = 150               # via size
VIA_4A = 55                # met1 enclosure of via
VIA_5A = 85                # met1 enclosure of via on two opposite edges
# metal 2
M2_2 = 140                 # met2 spacing
M2_4 = 55                  # met2 enclosure of via
M2_5 = 85                  # met2 enclosure of via on two opposite edges
M2_1 = 140                 # met2 width
# via 2
VIA2_1A = 200              # via2 size
VIA2_2 = 200               # via2 spacing
VIA2_4A = 85               # met2 enclosure of via2 on two opposite edges
# metal 3
M3_1 = 300                 # met3 width
M3_2 = 300                 # met3 spacing
M3_4 = 65                  # met3 enclosure of via2
# via 3
VIA3_1 = 200               # via3 size
VIA3_PAD = 85              # met3 and met4 pad past via3 (via3.4 0.06, m4.3 0.065, with margin)
# metal 4
M4_1 = 300                 # met4 width
M4_2 = 300                 # met4 spacing
# implants
NSD_5A = 125               # implant enclosure of diffusion or tap (nsd.5a, psd.5a alike)
LVTN_1A = 380              # least width of lvtn
LVTN_4B = 180              # lvtn enclosure of a pfet gate
NSD_1 = 380                # implant width and spacing
# p+ poly resistor (res_xhigh_po); values as Magic's rules and device generator take them
LICON_1B = 190             # width of a poly resistor's contact slot
LICON_1C = 2000            # length of a poly resistor's contact slot
POLY_RES_HEAD = LICON_1C + LICON_8A   # poly past the resistor body at each end
URPM_1A = 1270             # least urpm width
RPM_3 = 200                # urpm enclosure of the resistor poly
PSD_POLY_RES = 110         # psdm enclosure of the resistor poly
NPC_POLY_RES = 95          # npc enclosure of the resistor poly
POLY_9 = 480               # poly resistor to diffusion or tap spacing
XHRPOLY_SPACE = 210        # poly resistor to poly resistor spacing (poly.2)
