"""The birail row. Every number here is also in doc/row.rst, and nowhere else."""

SITE = "birail_site"
SITE_WIDTH = 0.48
HEIGHT = 3.33

# MET1 TRACKS
TRACK_OFFSET = 0.185
TRACK_PITCH = 0.37
TRACKS = 9
FREE_TRACKS = tuple(range(1, 8))      # 0 and 8 lie under the rails

# VERTICAL GRID (li1 pins, met2)
GRID_OFFSET = 0.24

# RAILS
RAIL_WIDTH = 0.48                     # met1, centred on the cell edge
LI_RAIL_WIDTH = 0.17                  # li1 strip under each rail

# WELLS
NWELL_BOTTOM = 1.665
WELL_OVERHANG = 0.19

# DEVICE STRIPS
# Magic grows the implants 0.125 um around diffusion, so diffusion keeps
# 0.315 um from every cell edge and the grown implants of two neighbours
# stay 0.38 um apart in every flip.
EDGE_CLEARANCE = 0.315
NSTRIP = (0.315, 1.155)
PSTRIP = (2.175, 3.015)
FINGER_MAX = 0.84
FINGER_MIN = 0.42                     # least nfet width the combined models bin at L = 0.15 um
GATE_LENGTH = 0.15

# COLUMNS
LANE = 0.24                           # gates and contacts sit on lanes
FIRST_LANE = 0.72                     # x of lane 0, a site centre

# TAPS
TAP_PITCH = 14.0                      # checkerboard pitch used by tapcell
TAP_REACH = 15.0                      # largest distance from a device to its tap


def track_y(track):
    if not 0 <= track < TRACKS:
        raise ValueError(f"no met1 track {track}; the row has tracks 0 to {TRACKS - 1}")
    return round(TRACK_OFFSET + TRACK_PITCH * track, 4)


def grid_x(column):
    return round(GRID_OFFSET + SITE_WIDTH * column, 4)


def lane_x(lane):
    return round(FIRST_LANE + LANE * lane, 4)


def on_grid(x):
    steps = (x - GRID_OFFSET) / SITE_WIDTH
    return abs(steps - round(steps)) < 1e-6


def check(rules):
    """Fail where a row number breaks the rule table."""
    problems = []
    implant = rules["nsd.5a"] + rules["nsd.2"] / 2
    if EDGE_CLEARANCE < implant - 1e-9:
        problems.append(f"edge clearance {EDGE_CLEARANCE} under {implant} (nsd.5a + nsd.2 / 2)")
    for name, (low, high) in (("n", NSTRIP), ("p", PSTRIP)):
        if high - low < FINGER_MAX - 1e-9:
            problems.append(f"{name} strip {high - low:.3f} um holds no {FINGER_MAX} um finger")
    if NSTRIP[0] < EDGE_CLEARANCE - 1e-9 or PSTRIP[1] > HEIGHT - EDGE_CLEARANCE + 1e-9:
        problems.append("a device strip comes nearer the row edge than the edge clearance")
    if NWELL_BOTTOM - NSTRIP[1] < rules["difftap.9"] - 1e-9:
        problems.append("n strip too near the n-well (difftap.9)")
    if PSTRIP[0] - NWELL_BOTTOM < rules["difftap.8"] - 1e-9:
        problems.append("p strip too near the n-well edge (difftap.8)")
    gap = PSTRIP[0] - NSTRIP[1]
    if gap < 2 * rules["licon.14"] + rules["licon.1"] - 1e-9:
        problems.append("no room for a poly contact between the strips (licon.14)")
    if FINGER_MAX < 2 * FINGER_MIN - 1e-9:
        problems.append("a strip must hold two least fingers, so that every width folds")
    if abs(FIRST_LANE - EDGE_CLEARANCE - rules["licon.1"] / 2 - rules["licon.5a"]) > 0.4 or not on_grid(FIRST_LANE):
        problems.append("lane 0 is not a site centre clear of the edge")
    return problems
