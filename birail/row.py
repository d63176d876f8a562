SITE = "birail_site"
SITE_WIDTH = 0.48
HEIGHT = 3.33

# MET1 TRACKS
TRACK_OFFSET = 0.185
TRACK_PITCH = 0.37
TRACKS = 9
FREE_TRACKS = tuple(range(1, 8))      # 0 and 8 lie under the rails
GAP_PAD_TRACK = 4                     # poly pads between the strips
SHARED_PAD_TRACKS = (3, 5)            # n and p pads of a lane that holds two gate nets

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
SHARED_FINGER_MAX = 0.70              # a lane with an n pad on track 3 and a p pad on track 5
WIDTH_GRID = 0.01
GATE_LENGTH = 0.15

# COLUMNS
LANE = 0.24                           # gates and contacts sit on lanes
FIRST_LANE = 0.48                     # x of lane 0; odd lanes are site centres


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


def tap_height(rules):
    """Height of the tap diffusion under one contact."""
    return rules["licon.1"] + 2 * rules["licon.7"]


def check(rules):
    """Row numbers that break the rule table, as sentences."""
    problems = []
    slack = 1e-9
    contact_diffusion = rules["licon.1"] + 2 * rules["licon.5a"]

    # IMPLANTS AND DIFFUSION
    for implant in ("nsd", "psd"):
        reach = rules[f"{implant}.5a"] + rules[f"{implant}.2"] / 2
        if EDGE_CLEARANCE < reach - slack:
            problems.append(f"edge clearance {EDGE_CLEARANCE} um is under {reach:.3f} um "
                            f"({implant}.5a and half {implant}.2)")
        narrowest = min(FINGER_MIN, contact_diffusion) + 2 * rules[f"{implant}.5a"]
        if narrowest < rules[f"{implant}.1"] - slack:
            problems.append(f"the implant around the narrowest diffusion is {narrowest:.3f} um "
                            f"wide, under {implant}.1")
    if min(FINGER_MIN, contact_diffusion) < rules["difftap.1"] - slack:
        problems.append("the narrowest diffusion is under difftap.1")

    # STRIPS
    for name, (low, high) in (("n", NSTRIP), ("p", PSTRIP)):
        if high - low < FINGER_MAX - slack:
            problems.append(f"the {name} strip of {high - low:.3f} um holds no {FINGER_MAX} um finger")
    if NSTRIP[0] < EDGE_CLEARANCE - slack or PSTRIP[1] > HEIGHT - EDGE_CLEARANCE + slack:
        problems.append("a device strip comes nearer the row edge than the edge clearance")
    if FINGER_MAX < 2 * FINGER_MIN - slack:
        problems.append("a strip must hold two least fingers, so that every width folds")
    if PSTRIP[0] - NSTRIP[1] < 2 * rules["licon.14"] + rules["licon.1"] - slack:
        problems.append("there is no room for a poly contact between the strips (licon.14)")

    # RAILS
    if LI_RAIL_WIDTH < rules["li.1"] - slack:
        problems.append("the li1 strip under each rail is narrower than li.1")

    # WELLS
    if NWELL_BOTTOM - NSTRIP[1] < rules["difftap.9"] - slack:
        problems.append("the n strip is too near the n-well (difftap.9)")
    if PSTRIP[0] - NWELL_BOTTOM < rules["difftap.8"] - slack:
        problems.append("the p strip is too near the n-well edge (difftap.8)")
    if HEIGHT + WELL_OVERHANG - NWELL_BOTTOM < rules["nwell.1"] - slack:
        problems.append("the n-well of one row is narrower than nwell.1")
    if 2 * NWELL_BOTTOM < rules["nwell.2a"] - slack:
        problems.append("the n-wells of two rows that share VGND are nearer than nwell.2a")

    # TAPS
    tie = tap_height(rules)
    if PSTRIP[1] - tie - NWELL_BOTTOM < rules["difftap.10"] - slack:
        problems.append("the n tap at the top of the p strip is too near the n-well edge (difftap.10)")
    if NWELL_BOTTOM - (NSTRIP[0] + tie) < rules["difftap.11"] - slack:
        problems.append("the p tap at the bottom of the n strip is too near the n-well (difftap.11)")

    # SHARED LANES
    # Stacked pads keep licon.14 to fingers of SHARED_FINGER_MAX, and a finger
    # one width step wider would break it.
    low_track, high_track = SHARED_PAD_TRACKS
    n_room = track_y(low_track) - rules["licon.1"] / 2 - rules["licon.14"] - NSTRIP[0]
    p_room = PSTRIP[1] - track_y(high_track) - rules["licon.1"] / 2 - rules["licon.14"]
    room = min(n_room, p_room)
    if SHARED_FINGER_MAX > room + slack:
        problems.append(f"a shared lane's finger of {SHARED_FINGER_MAX} um comes nearer its pad "
                        f"than licon.14 (room for {room:.3f} um)")
    elif SHARED_FINGER_MAX + WIDTH_GRID <= room + slack:
        problems.append(f"a shared lane holds {room:.3f} um fingers, more than its maximum of "
                        f"{SHARED_FINGER_MAX} um")
    if SHARED_FINGER_MAX > FINGER_MAX + slack or SHARED_FINGER_MAX < FINGER_MIN - slack:
        problems.append("a shared lane's finger maximum lies outside the strip's finger range")

    # LANE 0
    # Every diffusion run starts on a contact, so lane 0 holds at most a contact,
    # and it sits on the nearest lane position that keeps the edge clearance.
    if FIRST_LANE - contact_diffusion / 2 < EDGE_CLEARANCE - slack:
        problems.append(f"diffusion at lane 0 comes {FIRST_LANE - contact_diffusion / 2:.3f} um "
                        f"from the cell edge, under the edge clearance")
    elif FIRST_LANE - LANE - contact_diffusion / 2 >= EDGE_CLEARANCE - slack:
        problems.append(f"lane 0 at {FIRST_LANE} um could sit one lane nearer the cell edge")
    steps = FIRST_LANE / LANE
    if abs(steps - round(steps)) > 1e-6 or not (on_grid(FIRST_LANE) or on_grid(FIRST_LANE + LANE)):
        problems.append("lane 0 is off the lane grid, so no lane is a site centre")
    return problems
