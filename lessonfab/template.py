"""The 3.36 um row template: our own SITE, tracks, rails, well and implant edges.

Every number is either a template choice (height, site, track pitch, rail width)
or derived from the rule table. Each row cites the rules it must satisfy;
tests/test_template.py checks that it does. Coordinates in nm, y = 0 on the
VSS rail centre, y = HEIGHT on the VDD rail centre (rows flip N/FS to share rails).
"""
from dataclasses import dataclass
from math import ceil, isqrt

from .rules import rule

GRID = 5  # kit manufacturing grid, nm


def up(v: float, step: int = GRID) -> int:
    """Round up to a multiple of step (the 5 nm grid by default)."""
    return int(ceil(v / step - 1e-9)) * step


@dataclass(frozen=True)
class Row:
    name: str
    value: int
    cites: tuple
    why: str


# --- choices ---------------------------------------------------------------
HEIGHT = 3360                 # 8 Metal1 tracks
TRACK = 420                   # Metal1 horizontal pitch (pin grid)
TRACKS = HEIGHT // TRACK      # 8
SITE = 480                    # site width = Metal2 vertical pitch
M2_PITCH = 480
M2_OFFSET = SITE // 2         # Metal2 tracks over site centres
RAIL_W = 280                  # Metal1 rail width

# The routing grid the ORFS platform makes (flow/platform.py make_tracks.tcl) and the LEF
# states: (x_offset, x_pitch, y_offset, y_pitch) nm per layer. Metal1 runs along the y
# tracks (the cell's tracks, y = 0 on the VSS rail), Metal2 along the x tracks (site
# centres); a pin's Via1 access points are the crossings (views/access.py).
ROUTING_TRACKS = {
    "Metal1": (M2_OFFSET, M2_PITCH, 0, TRACK),
    "Metal2": (M2_OFFSET, M2_PITCH, 0, TRACK),
}

# Named Metal1 tracks (index from the VSS rail).
TRACK_VSS = 0
TRACK_N = 2                   # inside the NMOS band
TRACK_GATE = 3                # the gate-contact track, between the bands
TRACK_P = 5                   # inside the PMOS band
TRACK_VDD = TRACKS


def track_y(i: int) -> int:
    return i * TRACK


# --- Metal1 ----------------------------------------------------------------
WIRE_W = up(rule("V1_a") + 2 * rule("V1_c"))          # a Via1 lands on any wire
M1_SPACE = rule("M1_b")
M1_EDGE = up(M1_SPACE / 2)                             # keep-out from a cell's side
# M1 landing of a gate contact, and the height of every join on the gate track (one
# height: no notches where a pad meets a join); narrower than M1.e's wide-line width
PAD_H = 250
PAD_W = up(max(rule("Cnt_a") + 2 * rule("M1_c1"), rule("M1_d") / PAD_H), 2 * GRID)
ACCESS_W = WIRE_W                                      # Via1 landing: 210 across
ACCESS_L = up(rule("V1_a") + 2 * rule("V1_c1"))        # and 290 along

# --- front end: columns ----------------------------------------------------
CONT = rule("Cnt_a")
ACT_EDGE = up(rule("Act_b") / 2)                       # Activ keep-out from a side
POLY_EDGE = up(rule("Gat_b") / 2)
GATE_L = rule("Gat_a")
DIFF_PITCH = CONT + 2 * rule("Cnt_f") + GATE_L         # contacted pitch, diffusion to diffusion
COL0_X = ACT_EDGE + rule("Cnt_c") + CONT // 2          # first diffusion column centre
CONT_PITCH = CONT + rule("Cnt_b")
POLY_PAD = CONT + 2 * rule("Cnt_d")                    # poly landing of a gate contact

# --- vertical bands (the template rows) -------------------------------------
N_ACTIV_BOT = rule("Gat_c") + POLY_EDGE                 # gate end caps of flipped rows stay Gat.b apart
N_ACTIV_TOP = track_y(TRACK_GATE) - CONT // 2 - rule("Cnt_e")
WELL_EDGE = N_ACTIV_TOP + max(rule("NW_d"), rule("pSD_j"))   # NWell and pSD share this edge
P_ACTIV_BOT = WELL_EDGE + max(rule("NW_c"), rule("pSD_i"))
TIE_HALF = CONT // 2 + rule("Cnt_c")                    # half height of a tie Activ on a contact
PSD_TOP = HEIGHT - TIE_HALF - rule("pSD_d1")            # no pSD over the VDD well-tie strip
P_ACTIV_TOP = PSD_TOP - max(rule("pSD_i"), rule("pSD_c"))
NWELL_TOP = HEIGHT + TIE_HALF + rule("NW_e")            # encloses a well tie centred on VDD
NWELL_SIDE_EXT = up(max(0, rule("NW_a") - SITE) / 2)    # a one-site cell alone still meets NW.a
POLY_BOT = N_ACTIV_BOT - rule("Gat_c")
POLY_TOP = P_ACTIV_TOP + rule("Gat_c")

# Substrate tie: inside the tap, its pSD inset so flipped-row NMOS gates keep pSD.j
# and a flipped tap's tie keeps pSD.b.
TAP_PSD_BOT = up(max(rule("pSD_j") - N_ACTIV_BOT, rule("pSD_b") / 2))
TIE_LEN = up(rule("Act_d") / (2 * TIE_HALF), 2 * GRID)            # tie Activ length for Act.d
TIE_PSD = up(max(isqrt(rule("pSD_k")) + GRID, TIE_LEN + 2 * rule("pSD_c1"), rule("pSD_a")), 2 * GRID)

# --- grid-routed cells (draw/grid.py, draw/route.py) -------------------------
# Metal1 nodes sit on (half-column, track) points: half-columns HALF_PITCH apart
# (diffusion and gate columns alternate), tracks TRACK apart. Diffusion contacts
# sit on their own tracks inside the bands; gates are contacted in the gap between
# the bands, or beside a poly rail outside them.
TRACK_BELOW_N = 1             # under the NMOS Activ: joins, contacts to the bottom rail
TRACK_NDIFF = 2               # NMOS diffusion contacts
TRACK_MID = 4                 # between the gate tracks: joins
TRACK_PDIFF = 6               # PMOS diffusion contacts
TRACK_ABOVE_P = 7             # over the PMOS Activ: joins, contacts to the top rail
HALF_PITCH = DIFF_PITCH // 2
# a wire on track 1 keeps M1.b from the VSS rail (and track 7 from VDD)
ROUTE_W = 2 * (TRACK - RAIL_W // 2 - rule("M1_b"))
LAND_W = CONT + 2 * rule("M1_c1")                      # contact landing, M1.c1 on two sides
# lowest PMOS Activ that still lets a gate contact sit on the PMOS gate track (Cnt.e)
GRID_P_ACTIV_BOT = track_y(TRACK_P) + CONT // 2 + rule("Cnt_e")
# nodes of different nets on one track: a contact landing, M1.b and a wire apart
NODE_KEEP = LAND_W // 2 + rule("M1_b") + ROUTE_W // 2
# a gate column moved this much further from a diffusion column lets a gate-contact
# landing and a wire on that diffusion column sit side by side
WIDEN = NODE_KEEP - HALF_PITCH
# poly rails along the bottom and the top of a grid-routed cell join the gates of one
# net each. Bottom: a flipped row's mirror rail keeps Gat.b (POLY_EDGE). Top: a well
# tie centred on the VDD rail (tap cell, any row) keeps Gat.d. Gates off a rail end
# Gat.b before it, so the Activ under a rail keeps Gat.b + Gat.c from it.
POLY_RAIL_LO = POLY_EDGE
POLY_RAIL_HI = POLY_RAIL_LO + GATE_L
RAIL_N_ACTIV_LO = POLY_RAIL_HI + rule("Gat_b") + rule("Gat_c")
TOP_RAIL_HI = HEIGHT - TIE_HALF - rule("Gat_d")
TOP_RAIL_LO = TOP_RAIL_HI - GATE_L
RAIL_P_ACTIV_HI = TOP_RAIL_LO - rule("Gat_b") - rule("Gat_c")
# a contact may sit off its node's track by this much (the node still encloses it, M1.c)
CONT_SLIDE = (ROUTE_W - CONT) // 2 // GRID * GRID
# pin access landing (ACCESS_L along the track) clear of any other net's node
ACCESS_KEEP = ACCESS_L // 2 + LAND_W // 2 + rule("M1_b")

# --- latch-up: the tap pitch --------------------------------------------------
TAP_SITES = 3   # the tap's width in sites (its contacts sit on the middle site's centre)
# The VDD well tie runs the tap's width less this inset: NW.e holds at a row end (the
# NWell passes the cell side by NWELL_SIDE_EXT) and ties of taps side by side keep Act.b.
WELL_TIE_INSET = up(max(rule("NW_e") - NWELL_SIDE_EXT, rule("Act_b") / 2))


def tap_pitch() -> int:
    """Largest tap-to-tap pitch (nm, whole sites) keeping every Activ within
    LU.a / LU.b of a tie: a point midway between two taps is pitch/2 - tie
    half-length from the nearer tie."""
    lu = min(rule("LU_a"), rule("LU_b"))
    # one site of margin: the deck measures from Activ edges we do not control
    return (2 * lu + TIE_LEN) // SITE * SITE - SITE


TAP_PITCH = tap_pitch()

ROWS = (
    Row("height", HEIGHT, (), "8 Metal1 tracks of 420 nm"),
    Row("gate_track_wire", PAD_H, ("M1.d", "M1.e", "M1.c1"),
        "pad + join height: pad meets M1.d within a site, not wide for M1.e"),
    Row("rail_width", RAIL_W, ("M1.a", "M1.e", "M1.c1"),
        ">= M1.a, not wider than M1.e's wide-line width, encloses a rail contact by M1.c1"),
    Row("n_activ_bottom", N_ACTIV_BOT, ("Gat.c", "Gat.b"), "end caps of flipped rows Gat.b apart"),
    Row("n_activ_top", N_ACTIV_TOP, ("Cnt.e",), "gate contact on the gate track keeps Cnt.e"),
    Row("nwell_psd_edge", WELL_EDGE, ("NW.d", "pSD.j", "NW.c", "pSD.i"), "one edge for NWell and pSD"),
    Row("p_activ_bottom", P_ACTIV_BOT, ("NW.c", "pSD.i"), "PMOS inside NWell and pSD"),
    Row("psd_top", PSD_TOP, ("pSD.d1", "Cnt.g1"), "well ties on VDD keep pSD.d1"),
    Row("p_activ_top", P_ACTIV_TOP, ("pSD.i", "pSD.c"), "PMOS gate enclosed by pSD"),
    Row("nwell_top", NWELL_TOP, ("NW.e",), "NWell encloses a VDD well tie"),
    Row("nwell_side_ext", NWELL_SIDE_EXT, ("NW.a",), "a fill1 alone is NW.a wide"),
    Row("tap_psd_bottom", TAP_PSD_BOT, ("pSD.j", "pSD.b"), "substrate tie pSD clear of flipped rows"),
    Row("route_wire", ROUTE_W, ("M1.a", "M1.b", "M1.c"),
        ">= M1.a and Cont (M1.c = 0 across); on track 1/7 it keeps M1.b from the rail"),
    Row("node_keep", NODE_KEEP, ("M1.b", "M1.c1"), "landing + M1.b + wire between nodes of two nets"),
    Row("poly_rail", POLY_RAIL_LO, ("Gat.b", "Gat.a"), "a bottom poly rail: flipped rows' rails Gat.b apart"),
    Row("rail_n_activ_low", RAIL_N_ACTIV_LO, ("Gat.b", "Gat.c"), "gates off the rail end Gat.b above it"),
    Row("top_rail_high", TOP_RAIL_HI, ("Gat.d",), "a top poly rail keeps Gat.d from a well tie on VDD"),
    Row("rail_p_activ_high", RAIL_P_ACTIV_HI, ("Gat.b", "Gat.c"), "gates off the top rail end Gat.b below it"),
    Row("widen", WIDEN, ("M1.b", "M1.c1"), "a widened step: gate-contact landing, M1.b, wire"),
    Row("access_keep", ACCESS_KEEP, ("M1.b", "M1.c1"), "pin landing clear of other nets' landings"),
    Row("contact_slide", CONT_SLIDE, ("M1.c",), "a contact off its track stays inside the node"),
    Row("contact_landing", LAND_W, ("M1.c1",), "encloses a contact by M1.c1 along the track"),
    Row("grid_p_activ_bottom", GRID_P_ACTIV_BOT, ("Cnt.e", "Gat.d"),
        "a PMOS-half gate contact on track 5 keeps Cnt.e (its poly pad Gat.d)"),
    Row("well_tie_inset", WELL_TIE_INSET, ("NW.e", "Act.b"),
        "tie to tap side: NW.e at a row end, Act.b to a tap beside it; taps in adjacent rows merge or keep Act.b"),
    Row("tap_pitch", TAP_PITCH, ("LU.a", "LU.b"), "every Activ within 20 um of a tie"),
)
