# drawing rules of the thick-oxide devices, in nm

CONTACT = 160                 # Cnt.a
ACTIV_ENCLOSURE = 70          # Cnt.c
POLY_ENCLOSURE = 70           # Cnt.d
CONTACT_TO_GATE = 110         # Cnt.f
POLY_CONTACT_TO_ACTIV = 140   # Cnt.e
POLY_TO_ACTIV = 70            # Gat.d
ENDCAP = 180                  # Gat.c
METAL_ENDCAP = 50             # M1.c1, V1.c1
CONTACT_ROW = CONTACT + 2 * ACTIV_ENCLOSURE   # smallest activ that holds a contact

METAL1_SPACE = 180            # M1.b
VIA1_CUT = 190                # V1.a
VIA1_SPACE = 220              # V1.b
STRAP = 220                   # vertical metal1 over contacts
VIA = 200                     # magic's via1 to via4 area: the 0.19 cut and 5 nm of metal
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
LATCHUP_REACH = 20000         # LU.a and LU.b, any P+ activ in an n-well to its nearest n-well tie and any
                              # N+ activ outside one to its nearest p+ tie

MIN_L = {"sg13_hv_nmos": 450, "sg13_hv_pmos": 400}   # Gat.a3, Gat.a4
MIN_W = 150                   # Act.a

# metal5, TopMetal1 and the MIM
METAL5_WIDE_SPACE = 600       # M5.f, beside a line wider than 10 um over a 10 um run
TOP_VIA_CUT = 420             # TV1.a
TOP_VIA_ENCLOSURE = 100       # TV1.c, metal5 around TopVia1
TOP_VIA = TOP_VIA_CUT + 2 * TOP_VIA_ENCLOSURE   # magic's via5 area
TOP_METAL_WIDTH = 1640        # TM1.a
TOP_METAL_SPACE = 1640        # TM1.b
MIM_ENCLOSURE = 600           # MIM.c, metal5 around the MIM
TOP_METAL_TO_MIM = 600        # MIM.e
MIM_AREA = 5625 * 10**6       # MIM.g, largest MIM of one device, in nm2
TOP_VIA_METAL_ENCLOSURE = 420 # TV1.d, TopMetal1 around TopVia1
NWELL_SPACE = 1800            # NW.b1, thick-oxide n-wells on different nets
BURIED_SPACE = 3200           # NBL.c, nBuLay regions on different nets
BURIED_TO_NWELL = 2200        # NBL.d, nBuLay to an n-well on another net
SALICIDE_TO_CONTACT = 200     # Sal.e
MIM_AREA_PER_CHIP = 174800 * 10**6   # MIM.gR, recommended MIM area of the whole chip, in nm2
