# drawing rules of the thick-oxide devices, in nm

CONTACT = 160
ACTIV_ENCLOSURE = 70          # Cnt.c
POLY_ENCLOSURE = 70           # Cnt.d
CONTACT_TO_GATE = 110         # Cnt.f
POLY_CONTACT_TO_ACTIV = 140   # Cnt.e
POLY_TO_ACTIV = 70            # Gat.d
ENDCAP = 180                  # Gat.c
METAL_ENDCAP = 50             # M1.c1, V1.c1
CONTACT_ROW = CONTACT + 2 * ACTIV_ENCLOSURE   # smallest activ that holds a contact

STRAP = 220                   # vertical metal1 over contacts
VIA = 200                     # magic's via1 to via4 area: the 0.19 cut and 5 nm of metal
TOP_VIA = 620                 # magic's via5 area: the 0.42 TopVia1 and TV1.c
TRACK = 260                   # metal2 tracks and metal3 spines
TRACK_PITCH = 500
SPINE_PITCH = 800
TAP = 300                     # activ and metal1 of a tap strip
TAP_GAP = 500                 # tap to the nearest gate, for pSD.j1 with the implant bloat
ISLAND_GAP = 500

WELL_ENCLOSURE = 620          # NW.c1, NW.d1, NW.e1, NW.f1 in thick oxide
RING = 1600                   # n-well ring: tie activ with WELL_ENCLOSURE on each side
RING_TIE = RING - 2 * WELL_ENCLOSURE
BURIED_INSIDE_RING = 1000     # nBuLay edge under the ring, measured from its inner edge
BURIED_TO_PDIFF = 500         # NBL.f

FINGER_TARGET = 5000          # fingers of wide devices are folded to about this width

MIN_L = {"sg13_hv_nmos": 450, "sg13_hv_pmos": 400}
MIN_W = 150
