# ----------------------------------------------------------------------------
# dimensions.py              drawn margins, pitches and offsets, in nm
# ----------------------------------------------------------------------------

# Values that the kit's rules give are read from the kit by each drawer. These
# are the project's own choices, each larger than the rule it must clear.

DUMMY = "dummy"           # unit letter of a dummy
EMPTY = "."               # dummy slot of a MIM map

# ---- straps, spines and pins ---------------------------------------------------

TRACK_WIDTH       = 300      # Metal2 straps and Metal3 spines
TRACK_PITCH       = 600
SPINE_PITCH       = 600
MIN_STRAP         = 600      # shortest Metal2 strap, for the kit's minimum area
PIN_SIZE          = 300      # square Metal1 pin on a ring
EDGE_CLEARANCE    = 200      # from the outline to a spine's pin end

# ---- rings -----------------------------------------------------------------------

BAND              = 300      # width of a tap ring
RING_CENTRE       = BAND // 2

# ---- MOS rows --------------------------------------------------------------------

ROW_GAP           = 400
TAP_GAP           = 1000     # row end to an end tap column
MIN_TAP           = 600
GATE_CONTACT_RISE = 200      # channel top to the gate contacts
TRACK_CLEARANCE   = 500      # channel bottom to the first source strap
GATE_TRACK_GAP    = 400      # gate pad top to the first gate strap
TIE_GAP           = 140      # diffusion bottom to the dummy diffusion tie
TIE_RISE          = 100      # gate pad top to the dummy gate tie
TIE_HEIGHT        = 160
RING_MARGIN       = {"n": 500, "p": 700}
THICK_MARGIN      = 300      # more ring margin around thick-oxide rows
PSD_MARGIN        = 300
TGO_MARGIN        = 340      # ThickGateOx around the devices

# ---- pseudo-resistor elements ----------------------------------------------------

BUS_CLEARANCE     = 600      # from the wells to the first Metal2 bus
PIN_CLEARANCE     = 300      # from the last bus to the pin at the cell edge

# ---- rppd rows -------------------------------------------------------------------

RPPD_TRACK_CLEARANCE = 400   # head Metal1 edge to the first strap centre
RPPD_ROW_GAP      = 400
RPPD_RING_MARGIN  = 600
RPPD_TAP_GAP      = 500      # resistor EXTBlock to the pSD of a tap column

# ---- MIM arrays ------------------------------------------------------------------

PLATE_GAP         = 800      # between the Metal5 plates of neighbouring units
STRAP             = 300      # Metal4 straps of the bottom plates
STRAP_PITCH       = 600
TOP_STRAP         = 2000     # TopMetal2 straps of the top plates
TOP_OFFSET        = 2000     # their distance from the row centre when a row has two
TOP_SPINE_GAP     = 2000     # between neighbouring TopMetal2 spines
MIM_SPINE_PITCH   = 800
MIM_EDGE          = 1500     # from the array to the first spine
MIM_RING_MARGIN   = 1000
VMIM_SPACE        = 840      # the kit's own MIM via pitch less the via
