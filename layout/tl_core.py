# ============================================================================
# tl_core.py  hand-drawn layout of the translinear core
# ============================================================================
import os

import klayout.db as db
import klayout.lay as lay

GDS_PATH = "build/gds/tl_core.gds"
PNG_PATH = "doc/tl_core_layout.png"
PNG_WIDTH = 800
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "met2.label": (69, 5),
    "met2.pin":   (69, 16),
}

# ----------------------------------------------------------------------------
# Dimensions in nm
# ----------------------------------------------------------------------------
SD_EXTENSION  = 290     # diffusion beyond the gate, the schematic's ad and as
FINGER_GAP    = 420     # diffusion to diffusion between fingers
ENDCAP        = 130
GATE_DROP     = 680     # poly below the diffusion for the gate contact
GATE_CUT_LOW  = 600     # gate contact row, measured down from the diffusion
GATE_CUT_HIGH = 430
GATE_PAD_TOP  = 400
CUT           = 170     # licon and mcon
CUT_INSET     = 60      # diffusion end to the first cut
LICON_SPACE   = 170
MCON_SPACE    = 190
VIA           = 150
VIA2          = 200
VIA3          = 200
STUB_WIDTH    = 260
TRACK_WIDTH   = 340
TRACK_PITCH   = 700
RAIL_WIDTH    = 410
RISER_WIDTH   = 400
RISER_PITCH   = 1000
IMPLANT_GROW  = 125
NWELL_GROW    = 180
ROW_MARGIN    = 1500    # ring edge to the first finger
RING_GAP      = 1000    # ptap ring to n-well

# ----------------------------------------------------------------------------
# Devices: source, gate, drain, W, L
# ----------------------------------------------------------------------------
DEVICES = {
    "C":  ("VSS",  "IREF", "IREF", 10000, 2000),   # MC, reference and bias master
    "D":  ("SL",   "IREF", "IOUT", 10000, 2000),   # MD
    "B":  ("SL",   "G1",   "X",    10000, 2000),   # MB
    "A":  ("VSS",  "G1",   "G1",   10000, 2000),   # MA
    "T":  ("VSS",  "IREF", "TAIL",  8000, 2000),   # MT, 1:5 tail
    "S":  ("VSS",  "IREF", "Y",     8000, 2000),   # MS, 1:5 follower bias
    "n":  ("VSS",  "VSS",  "VSS",  10000, 2000),   # loop and pair dummy
    "5":  ("TAIL", "VG1",  "D1",   10000, 2000),   # M5
    "6":  ("TAIL", "VG2",  "D2",   10000, 2000),   # M6
    "O":  ("Y",    "X",    "VDD",   4000, 1000),   # MFO
    "F":  ("VSS",  "Y",    "SL",    4000, 1000),   # MF
    "f":  ("VSS",  "VSS",  "VSS",   4000, 1000),   # follower dummy
    "1":  ("VDD",  "D1",   "D1",    5000, 4000),   # MP1
    "2":  ("VDD",  "D2",   "D2",    5000, 4000),   # MP2
    "3":  ("VDD",  "D1",   "G1",    5000, 4000),   # MP3
    "4":  ("VDD",  "D2",   "X",     5000, 4000),   # MP4
    "p":  ("VDD",  "VDD",  "VDD",   5000, 4000),   # mirror dummy
}

# ----------------------------------------------------------------------------
# Arrays: finger order and orientation (> source left, < source right)
# ----------------------------------------------------------------------------
# Loop row: each of MA, MB, MC and MD has its centroid in the middle of the
# sixteen, and the right half of every group of eight is mirrored so that
# source and drain sides balance too. MC sits at both ends, and MT and MS
# follow it at the right end behind the array's own dummy.
LOOP_ORDER = "n C D B A A B D C C D B A A B D C n S T n"
LOOP_FLIP  = "> > > > > < < < < > > > > < < < < > > > >"

# Pair row: M5 M6 M6 M5 between dummies, then the follower pair
PAIR_ORDER = "n 5 6 6 5 n"
PAIR_FLIP  = "> > > < < >"
FOLLOWER_ORDER = "f O F f"
FOLLOWER_FLIP  = "> > > >"

# Mirror row: each mirror's two devices sit side by side, so the pairs
# MP1/MP3 and MP2/MP4 match each other as well as sharing the centroid.
MIRROR_ORDER = "p 1 3 2 4 4 2 3 1 p"
MIRROR_FLIP  = "> > > > > < < < < >"

# Horizontal tracks of each channel, nearest the row first
TRACKS_LOOP_GATE     = ["IREF", "G1"]
TRACKS_LOOP_SD       = ["SL", "X", "G1", "IREF", "IOUT", "Y", "TAIL"]
TRACKS_PAIR_GATE     = ["VG1", "VG2", "X", "Y"]
TRACKS_PAIR_SD       = ["TAIL", "D1", "D2", "Y", "SL", "VDD"]
TRACKS_MIRROR_GATE   = ["D1", "D2"]
TRACKS_MIRROR_SD     = ["D1", "G1", "D2", "X"]

# Vertical met3 risers right of the rings, one a net that spans channels
RISERS = ["X", "G1", "IREF", "SL", "Y", "TAIL", "D1", "D2", "VDD"]

CAP_SIZE = 10000        # XCX, 10 um x 10 um

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tl_core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return int(value) // 5 * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(
        db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, x1, y1, x2, y2, size, space):
    """Centre as many cuts as fit in the box."""
    pitch = size + space
    count_x = max(1, (x2 - x1 - size) // pitch + 1)
    count_y = max(1, (y2 - y1 - size) // pitch + 1)
    left = x1 + snap((x2 - x1 - count_x * pitch + space) / 2)
    bottom = y1 + snap((y2 - y1 - count_y * pitch + space) / 2)
    for column in range(count_x):
        for row in range(count_y):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(layer, x, y, x + size, y + size)


def centred(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def stub(x, y1, y2):
    rect("met1", x - STUB_WIDTH // 2, y1, x + STUB_WIDTH // 2, y2)


def finger(x, y, width, length):
    """One finger with its diffusion corner at (x, y).

    Returns the x of the left column, the gate and the right column. The
    source and drain columns run the full width in met1, and the gate
    contact sits below the diffusion.
    """
    gate_left = x + SD_EXTENSION
    gate_right = gate_left + length
    rect("diff", x, y, gate_right + SD_EXTENSION, y + width)
    rect("poly", gate_left, y - GATE_DROP, gate_right, y + width + ENDCAP)

    columns = (x + SD_EXTENSION // 2, gate_right + SD_EXTENSION // 2)
    low, high = y + CUT_INSET, y + width - CUT_INSET
    for centre in columns:
        left = centre - CUT // 2
        cuts("licon", left, low, left + CUT, high, CUT, LICON_SPACE)
        rect("li", left, low - 80, left + CUT, high + 80)
        cuts("mcon", left, low, left + CUT, high, CUT, MCON_SPACE)
        stub(centre, y, y + width)

    low, high = y - GATE_CUT_LOW, y - GATE_CUT_HIGH
    cuts("licon", gate_left + 80, low, gate_right - 80, high, CUT, LICON_SPACE)
    rect("npc", gate_left - 20, low - 100, gate_right + 20, high + 100)
    rect("li", gate_left, low, gate_right, high)
    cuts("mcon", gate_left + 60, low, gate_right - 60, high, CUT, MCON_SPACE)
    rect("met1", gate_left, low - 30, gate_right, y - GATE_PAD_TOP)
    return columns[0], (gate_left + gate_right) // 2, columns[1]


def ring(x1, y1, x2, y2, implant):
    """Tap ring of RAIL_WIDTH inside the outer box, contacted up to met1."""
    sides = [(x1, y1, x2, y1 + RAIL_WIDTH), (x1, y2 - RAIL_WIDTH, x2, y2),
             (x1, y1 + RAIL_WIDTH, x1 + RAIL_WIDTH, y2 - RAIL_WIDTH),
             (x2 - RAIL_WIDTH, y1 + RAIL_WIDTH, x2, y2 - RAIL_WIDTH)]
    for side in sides:
        strap(*side, implant)


def strap(x1, y1, x2, y2, implant):
    """Straight tap with licons, li, mcons and met1 over it."""
    for layer in ("tap", "li", "met1"):
        rect(layer, x1, y1, x2, y2)
    rect(implant, x1 - IMPLANT_GROW, y1 - IMPLANT_GROW, x2 + IMPLANT_GROW, y2 + IMPLANT_GROW)
    cuts("licon", x1 + 120, y1 + 120, x2 - 120, y2 - 120, CUT, 2 * LICON_SPACE)
    cuts("mcon", x1 + 120, y1 + 120, x2 - 120, y2 - 120, CUT, 2 * MCON_SPACE)


# ----------------------------------------------------------------------------
# Rows and their channels
# ----------------------------------------------------------------------------
tracks = {}     # (channel, net) -> [y, x of each connection]


def channel(name, nets, first_y, step):
    for index, net in enumerate(nets):
        tracks[(name, net)] = [first_y + step * index]


def attach(name, net, x, y_end, supply, rail_y):
    """Run a stub from a terminal to its track, or to the rail for the supply."""
    if net == supply:
        stub(x, y_end, rail_y)
        return
    track_y = tracks[(name, net)][0]
    overshoot = 160 if track_y > y_end else -160
    stub(x, y_end, track_y + overshoot)
    centred("via", x, track_y, VIA)
    tracks[(name, net)].append(x)


def row(order, flips, x, y, channels, supply, rails):
    """Draw a row of fingers and attach each terminal; return the right end."""
    gate_channel, sd_channel = channels
    gate_rail, sd_rail = rails
    start = x
    for letter, flip in zip(order.split(), flips.split(), strict=True):
        source, gate, drain, width, length = DEVICES[letter]
        left, gate_x, right = finger(x, y, width, length)
        if flip == "<":
            left, right = right, left
        attach(sd_channel, source, left, y, supply, sd_rail)
        attach(sd_channel, drain, right, y, supply, sd_rail)
        attach(gate_channel, gate, gate_x, y - GATE_PAD_TOP, supply, gate_rail)
        x += length + 2 * SD_EXTENSION + FINGER_GAP

    implant = "nsdm" if supply == "VSS" else "psdm"
    end = x - FINGER_GAP
    rect(implant, start - IMPLANT_GROW, y - IMPLANT_GROW,
         end + IMPLANT_GROW, y + row_height(order) + IMPLANT_GROW)
    return end


def row_width(order):
    return sum(DEVICES[letter][4] + 2 * SD_EXTENSION + FINGER_GAP for letter in order.split()) - FINGER_GAP


def row_height(order):
    return max(DEVICES[letter][3] for letter in order.split())


# ----------------------------------------------------------------------------
# Floor plan, from the ptap ring's bottom side upward
# ----------------------------------------------------------------------------
GATE_CLEARANCE = 160 + 630 + 300        # via pad, gate pad and a margin
RAIL_CLEARANCE = 1000
ring_right = ROW_MARGIN + row_width(LOOP_ORDER) + RAIL_CLEARANCE + RAIL_WIDTH

rail_bottom = RAIL_WIDTH // 2
channel("loop_gate", TRACKS_LOOP_GATE[::-1], rail_bottom + RAIL_CLEARANCE - 300, TRACK_PITCH)
loop_y = tracks[("loop_gate", "IREF")][0] + GATE_CLEARANCE
channel("loop_sd", TRACKS_LOOP_SD, loop_y + row_height(LOOP_ORDER) + TRACK_PITCH, TRACK_PITCH)
bar_y = tracks[("loop_sd", TRACKS_LOOP_SD[-1])][0] + RAIL_CLEARANCE
channel("pair_gate", TRACKS_PAIR_GATE[::-1], bar_y + RAIL_CLEARANCE, TRACK_PITCH)
pair_y = tracks[("pair_gate", "VG1")][0] + GATE_CLEARANCE
channel("pair_sd", TRACKS_PAIR_SD, pair_y + row_height(PAIR_ORDER) + TRACK_PITCH, TRACK_PITCH)
rail_top = tracks[("pair_sd", TRACKS_PAIR_SD[-1])][0] + RAIL_CLEARANCE

nwell_bottom = rail_top + RAIL_WIDTH // 2 + RING_GAP
ntap_bottom = nwell_bottom + NWELL_GROW + RAIL_WIDTH // 2
channel("mirror_gate", TRACKS_MIRROR_GATE[::-1], ntap_bottom + RAIL_CLEARANCE - 300, TRACK_PITCH)
mirror_y = tracks[("mirror_gate", "D1")][0] + GATE_CLEARANCE
channel("mirror_sd", TRACKS_MIRROR_SD, mirror_y + row_height(MIRROR_ORDER) + TRACK_PITCH, TRACK_PITCH)
ntap_top = tracks[("mirror_sd", TRACKS_MIRROR_SD[-1])][0] + RAIL_CLEARANCE
nwell_top = ntap_top + RAIL_WIDTH // 2 + NWELL_GROW

# ----------------------------------------------------------------------------
# nfet rows inside the ptap ring
# ----------------------------------------------------------------------------
# The ptap bar between the rows keeps every nfet within the latch-up reach of
# a tap, and takes the VSS stubs of both rows.
ring(0, 0, ring_right, rail_top + RAIL_WIDTH // 2, "psdm")
strap(RAIL_WIDTH, bar_y - RAIL_WIDTH // 2, ring_right - RAIL_WIDTH, bar_y + RAIL_WIDTH // 2, "psdm")

row(LOOP_ORDER, LOOP_FLIP, ROW_MARGIN, loop_y,
    ("loop_gate", "loop_sd"), "VSS", (rail_bottom, bar_y))

pair_end = row(PAIR_ORDER, PAIR_FLIP, ROW_MARGIN, pair_y,
               ("pair_gate", "pair_sd"), "VSS", (bar_y, rail_top))
follower_x = pair_end + ROW_MARGIN
follower_end = row(FOLLOWER_ORDER, FOLLOWER_FLIP, follower_x, pair_y,
                   ("pair_gate", "pair_sd"), "VSS", (bar_y, rail_top))

# ----------------------------------------------------------------------------
# pfet mirror array inside the n-well ring
# ----------------------------------------------------------------------------
mirror_x = snap((ring_right - row_width(MIRROR_ORDER)) / 2)
ring(0, ntap_bottom - RAIL_WIDTH // 2, ring_right, ntap_top + RAIL_WIDTH // 2, "nsdm")
rect("nwell", -NWELL_GROW, nwell_bottom, ring_right + NWELL_GROW, nwell_top)
row(MIRROR_ORDER, MIRROR_FLIP, mirror_x, mirror_y,
    ("mirror_gate", "mirror_sd"), "VDD", (ntap_bottom, ntap_top))

# ----------------------------------------------------------------------------
# C_X, MIM capacitor beside the follower
# ----------------------------------------------------------------------------
# The bottom plate (VSS) drops in met1 to the ptap bar from a tab on its left.
# The top plate (X) reaches down in met4 to the X track of the pair's gate
# channel, well clear of the bottom plate's met3.
cap_x = follower_end + 3000
cap_y = pair_y
rect("capm", cap_x, cap_y, cap_x + CAP_SIZE, cap_y + CAP_SIZE)
rect("met3", cap_x - 140, cap_y - 140, cap_x + CAP_SIZE + 140, cap_y + CAP_SIZE + 140)
rect("met4", cap_x + 200, cap_y + 200, cap_x + CAP_SIZE - 200, cap_y + CAP_SIZE - 200)
cuts("via3", cap_x + 1000, cap_y + 1000, cap_x + CAP_SIZE - 1000, cap_y + CAP_SIZE - 1000, VIA3, 1800)

tab_x = cap_x - 900
rect("met3", tab_x - 400, cap_y + 400, cap_x, cap_y + 1400)
rect("met2", tab_x - 300, cap_y + 500, tab_x + 300, cap_y + 1300)
cuts("via2", tab_x - 200, cap_y + 600, tab_x + 200, cap_y + 1200, VIA2, VIA2)
cuts("via", tab_x - 200, cap_y + 600, tab_x + 200, cap_y + 1200, VIA, 170)
rect("met1", tab_x - 300, cap_y + 500, tab_x + 300, cap_y + 1300)
stub(tab_x, bar_y, cap_y + 500)

x_track_y = tracks[("pair_gate", "X")][0]
plate_x = cap_x + CAP_SIZE - 1000
rect("met4", plate_x - 300, x_track_y - 300, plate_x + 300, cap_y + 400)
rect("met3", plate_x - 600, x_track_y - 300, plate_x + 300, x_track_y + 300)
centred("via2", plate_x - 400, x_track_y, VIA2)
centred("via3", plate_x, x_track_y, VIA3)
tracks[("pair_gate", "X")].append(plate_x - 400)

# ----------------------------------------------------------------------------
# Risers, tracks and supply links
# ----------------------------------------------------------------------------
riser_x = {net: ring_right + 1500 + RISER_PITCH * index for index, net in enumerate(RISERS)}
edge_x = riser_x[RISERS[-1]] + 1000

# Supplies leave the rings on met2 at their bottom right corners.
corner_x = ring_right - RAIL_WIDTH // 2
tracks[("ptap", "VSS")] = [rail_bottom, corner_x]
tracks[("ntap", "VDD")] = [ntap_bottom, corner_x]
centred("via", corner_x, rail_bottom, VIA)
centred("via", corner_x, ntap_bottom, VIA)

# Port tracks run out to the right edge. X and SL are labelled as well,
# because the benches probe them.
labels = {
    "IREF": ("loop_sd", "IREF"),
    "IOUT": ("loop_sd", "IOUT"),
    "VG1":  ("pair_gate", "VG1"),
    "VG2":  ("pair_gate", "VG2"),
    "VDD":  ("ntap", "VDD"),
    "VSS":  ("ptap", "VSS"),
    "X":    ("loop_sd", "X"),
    "SL":   ("loop_sd", "SL"),
}
ports = {key for net, key in labels.items() if net not in ("X", "SL")}

# A track that no terminal reached is left out, with its riser stop
used = {key: value for key, value in tracks.items() if len(value) > 1}

for (name, net), (y, *xs) in used.items():
    right = max(xs) + 150
    if net in riser_x:
        right = riser_x[net] + RISER_WIDTH // 2
        centred("via2", riser_x[net], y, VIA2)
    if (name, net) in ports:
        right = edge_x
    rect("met2", min(xs) - 150, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)

for net, x in riser_x.items():
    heights = [y for (name, other), (y, *xs) in used.items() if other == net]
    rect("met3", x - RISER_WIDTH // 2, min(heights) - 200, x + RISER_WIDTH // 2, max(heights) + 200)

# ----------------------------------------------------------------------------
# Port and probe labels
# ----------------------------------------------------------------------------
for text, key in labels.items():
    y = tracks[key][0]
    x = edge_x - 300 if key in ports else riser_x[text] - 600
    rect("met2.pin", x - 150, y - TRACK_WIDTH // 2, x + 150, y + TRACK_WIDTH // 2)
    top.shapes(layer_index["met2.label"]).insert(db.Text(text, db.Trans(x, y)))

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS_PATH), exist_ok=True)
layout.write(GDS_PATH)

# The caption goes into the view's copy only, never into the GDS.
view = lay.LayoutView()
view.load_layout(GDS_PATH)
shown = view.active_cellview().layout()
caption = db.Text("tl_core, drawn by layout/tl_core.py", db.Trans(0, -1500))
shown.top_cell().shapes(shown.layer(*LAYERS["met2.label"])).insert(caption)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image(PNG_PATH, PNG_WIDTH, round(PNG_WIDTH * box.height() / box.width()))
print(f"tl_core {box.width():.2f} um x {box.height():.2f} um")
