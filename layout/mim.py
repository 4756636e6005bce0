"""MIM unit capacitor and common-centroid arrays of sky130_fd_pr__cap_mim_m3_1 (gdstk).

unit()                     one 5 um x 5 um MIM as the kit's Magic extracts it
array(rows, cols, assign)  units on a fixed pitch, a dummy ring, bottom and top plates routed to pins
common_centroid(counts)    an assignment whose branch centroids lie at the array centre

Rules come from $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc (names such as capm.3) and
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (the drc section, "Magic ..."). All lengths are um.

Routing, kept plain (no router):
  - Units sit in rows; inner rows are taken in pairs (1, 2), (3, 4), ... with a horizontal channel
    between the two rows of a pair. The lower row of a pair taps up, the upper row taps down.
    Give an even number of inner rows: an odd last row gets a channel of its own, and the array is
    then no longer symmetric in y (the index centroids hold, the physical ones do not).
  - Every channel holds straight met3 tracks, one per net that the pair's units use (top and bottom
    nets alike), a branch's two tracks side by side (or with a dummy-net shield track between them,
    for the branches given as shielded), dummy-net shield tracks between branches and at both ends.
    All channels get the same height, and all tracks of a channel the same length, so the array
    stays symmetric about its centre and every branch sees the same wiring.
  - Top plate: met4 pad over the via3 array, a straight met4 stub into the channel, via3 onto its track.
  - Bottom plate: a small met3 tab on the plate, via2 down to a straight met2 stub, via2 up onto its
    track (the stubs cross the other tracks, on met2 and met4, so no track has to bend).
  - Left of the array one vertical met4 spine per net joins that net's tracks (via3) and carries its
    pin label (71/5), with dummy-net shield spines between branches (and inside shielded ones).
    Dummy plates (the perimeter and spare inner cells) are shorted and tied to the dummy net: a met4
    ring over the perimeter units, which also meets every dummy-net track in column 0.
"""

import math
import re
from collections import Counter

import gdstk

# GDS layers, one table for the core (layout/layers.py)
from layers import CAPM, M2, M3, M4, M4_LABEL, VIA2, VIA3  # noqa: E402,F401

GRID = 0.005  # manufacturing grid, x.1b

# ---- unit capacitor ----
W = 5.0                 # capm side = the device's w and l (capm.1: at least 1.0)
CAPM_M3_ENC = 0.14      # capm.3: met3 bottom plate encloses capm by 0.14 (Magic: same, "Metal3 must surround MiM cap")
PLATE = W + 2 * CAPM_M3_ENC  # 5.28, the met3 bottom plate
VIA3_W = 0.2            # via3.1_a / via3.1_b: via3 is 0.2 x 0.2
VIA3_SP = 0.2           # via3.2: via3 spacing 0.2 (Magic writes mimcc back as squares-grid 0.06 0.2 0.2)
CAPM_VIA3_ENC = 0.14    # capm.4: capm encloses via3 by 0.14 (Magic: mimcc inside mimcap by 0.08 + 0.06 border)
M4_VIA3_ENC = 0.065     # m4.3: met4 encloses via3 by 0.065 (Magic: 0.005 over the 0.06 border)

# ---- array ----
PLATE_GAP = 1.2         # capm.2b / capm.2b_a: 1.2 between bottom plates and to other met3;
                        # Magic capm.11: capm to unrelated met3 1.34 = 1.2 + 0.14
PX = PLATE + PLATE_GAP  # 6.48, column pitch (and row pitch where no channel)
TW = 0.4                # track and stub width: m3.1 / m4.1 0.3; holds a 0.2 via with 0.1 all round
                        # (via3.5 met3 0.09, m4.3 met4 0.065, via2.5 met2 0.085)
TS = 0.3                # m3.2 / m4.2 / m2.2 spacing between tracks, stubs and spines
TP = TW + TS            # 0.7, track pitch in a channel and spine pitch
VIA2_W = 0.2            # via2.1a: via2 is 0.2 x 0.2
CAPM_VIA2_SP = 0.14     # capm.8, in Magic only: via2 contact (via2 + 0.04) 0.1 from capm, so via2 0.14 from capm
M3_VIA2_ENC = 0.085     # m3.4: met3 encloses via2 by 0.065; 0.085 taken all round
CAPM_VIA3_SP = 0.14     # capm.5: via3 off capm at least 0.14 from capm (Magic: 0.08 from the 0.06 border);
                        # the ring's tie vias sit mid-gap, (PX - W) / 2 - 0.1 = 0.64 from the capm
WIDE_M4_SP = 0.4        # m4.5ab: 0.4 from met4 wider than 3 um (the pads), checked for the spines in array()
RING_W = 2.0            # width of the dummy ring's met3 and met4 bridges between dummy units
SPINE_GAP = 1.0         # from the dummy ring's outer met3 edge to the first spine (>= WIDE_M4_SP from the pads)
# stub x positions inside a column, from the capm's left edge: rows that tap up use UP, rows that tap down
# use DOWN, so the stubs of a pair never meet; 1.0 to 1.4 between stubs of one layer (>= TS)
UP = {"top": 0.6, "bot": 1.8}
DOWN = {"top": 3.2, "bot": 4.4}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, cx, cy, size):
    rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via3_array(cell, x0, y0, x1, y1):
    """Via3 squares on the pitch VIA3_W + VIA3_SP, centred in the box."""
    pitch = VIA3_W + VIA3_SP
    nx = int((x1 - x0 + VIA3_SP) / pitch + 1e-9)
    ny = int((y1 - y0 + VIA3_SP) / pitch + 1e-9)
    sx = x0 + (x1 - x0 - (nx * pitch - VIA3_SP)) / 2
    sy = y0 + (y1 - y0 - (ny * pitch - VIA3_SP)) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, VIA3, sx + i * pitch, sy + j * pitch, sx + i * pitch + VIA3_W, sy + j * pitch + VIA3_W)
    return nx, ny


def unit(name="mim_unit"):
    """One sky130_fd_pr__cap_mim_m3_1 w=5 l=5, origin at the capm's lower left corner.

    capm (89/44) is the top plate and the device (Magic: mimcap = MET3 and CAPM, w = l = 5); the met3
    (70/20) bottom plate encloses it by capm.3; a via3 (70/44) array on the capm (Magic reads via3 on capm
    as mimcc) reaches a met4 (71/20) pad, the top-plate contact. The top plate is the first terminal.
    """
    cell = gdstk.Cell(name)
    rect(cell, CAPM, 0, 0, W, W)                                       # top plate, w = l = 5
    rect(cell, M3, -CAPM_M3_ENC, -CAPM_M3_ENC, W + CAPM_M3_ENC, W + CAPM_M3_ENC)  # bottom plate, capm.3
    # 12 x 12 vias, 0.2 from the capm edge: >= capm.4 0.14
    via3_array(cell, CAPM_VIA3_ENC, CAPM_VIA3_ENC, W - CAPM_VIA3_ENC, W - CAPM_VIA3_ENC)
    inset = pad_inset()
    rect(cell, M4, inset, inset, W - inset, W - inset)                 # met4 pad, m4.3 over the outer vias
    return cell


def pad_inset():
    """Distance from the capm edge to the met4 pad edge: the outer vias' inset less m4.3."""
    pitch = VIA3_W + VIA3_SP
    n = int((W - 2 * CAPM_VIA3_ENC + VIA3_SP) / pitch + 1e-9)
    via_inset = (W - (n * pitch - VIA3_SP)) / 2                        # 0.2 for w = 5
    return snap(via_inset - M4_VIA3_ENC)                               # 0.135


# --------------------------------------------------------------------------------------------------
# array


def tap_directions(rows):
    """+1 (tap up), -1 (tap down) or 0 for each row; rows 0 and rows-1 are the dummy rows."""
    dirs = [0] * rows
    for r in range(1, rows - 1):
        dirs[r] = 1 if (r - 1) % 2 == 0 else -1
    return dirs


def array(rows, cols, assignment, nets=None, dummy="dummy", name="mim_array", unit_cell=None, shield=True,
          branch_gap=1.0, equal_tracks=True, shielded=()):
    """Draw a rows x cols array; assignment[r][c] is a branch name or None (row 0 at the bottom).

    The perimeter must be None: it becomes the dummy ring. Spare inner cells (None) are dummies too.
    nets maps a branch to (top net, bottom net); the default is (BRANCH_top, BRANCH_bot). Branches may
    share nets. In a channel a branch's top and bottom tracks lie side by side (TS apart); between
    branches lies a dummy-net shield track (shield=True), or a gap of branch_gap (>= TS, m3.2). The
    spines left of the array are grouped and shielded the same way. shielded names branches, by net
    pair (top, bottom) or by family, whose top and bottom tracks and spines get a dummy-net shield
    between them, against the coupling across their own plates. Returns (cell, info); info has the unit
    origins, channels, pins and the centroids.
    """
    assert branch_gap >= TS
    if (rows - 2) % 2:
        print(f"array {name}: {rows - 2} inner rows (odd): the last row's channel makes the array asymmetric in y")
    assert len(assignment) == rows and all(len(row) == cols for row in assignment)
    for r in range(rows):
        for c in range(cols):
            if (r in (0, rows - 1) or c in (0, cols - 1)) and assignment[r][c] is not None:
                raise ValueError(f"cell ({r}, {c}) is on the perimeter and must be a dummy")
    nets = dict(nets or {})
    for row in assignment:
        for b in row:
            if b is not None and b not in nets:
                nets[b] = (f"{b}_top", f"{b}_bot")
    # branches with a shield between their own tracks, by net pair or family
    branches = {b for row in assignment for b in row if b is not None}
    chosen = {tuple(k) if isinstance(k, (tuple, list)) else k for k in shielded}
    shielded_pairs = {tuple(nets[b]) for b in branches if tuple(nets[b]) in chosen or family(b) in chosen}
    unmatched = [k for k in chosen if not any(k == tuple(nets[b]) or k == family(b) for b in branches)]
    if unmatched:
        raise ValueError(f"array {name}: no branch for shielded {unmatched}")
    unit_cell = unit_cell or unit()
    top = gdstk.Cell(name)
    dirs = tap_directions(rows)

    def net_of(r, c):
        b = assignment[r][c]
        return nets[b] if b is not None else (dummy, dummy)

    # channels: after row r where row r taps up. A track is [net, y offset, is shield]. Tracks come
    # grouped by branch, the dummy net's first; a branch's two tracks lie TS apart; between branches
    # lies a dummy-net shield track (shield=True) or a gap of branch_gap.
    chan_tracks = {}
    for r in range(rows):
        if dirs[r] != 1:
            continue
        groups = set()
        for rr in (r, r + 1):
            if dirs[rr] == 0:
                continue
            for c in range(1, cols - 1):
                groups.add(net_of(rr, c))
        tracks, y, placed = [], 0.0, set()
        for g, (t, b) in enumerate(sorted(groups, key=lambda tb: (tb[0] != dummy, tb))):
            todo = [n for n in ((t, b) if g % 2 == 0 else (b, t)) if n not in placed]
            if not todo:
                continue
            if tracks:
                if shield and dummy not in todo and tracks[-1][0] != dummy:
                    y += TW + TS
                    tracks.append([dummy, y, True])                        # shield
                    y += TW + TS
                else:
                    y += TW + branch_gap
            for k, n in enumerate(todo):
                if k:
                    y += TW + TS
                    if (t, b) in shielded_pairs:
                        tracks.append([dummy, y, True])                # shield inside the branch
                        y += TW + TS
                tracks.append([n, y, n == dummy])
                placed.add(n)
        if shield and tracks:
            # shields at both ends too, so that every branch sees the same neighbours
            if tracks[0][0] != dummy:
                tracks = [[dummy, 0.0, True]] + [[n, y0 + TW + TS, sh] for n, y0, sh in tracks]
            if tracks[-1][0] != dummy:
                tracks.append([dummy, tracks[-1][1] + TW + TS, True])
        chan_tracks[r] = tracks
    span = max([tr[-1][1] + TW for tr in chan_tracks.values() if tr] + [0.0])
    ntracks = max([len(tr) for tr in chan_tracks.values()] + [0])
    chan_gap = 2 * PLATE_GAP + span if ntracks else PLATE_GAP            # plate to plate

    ys = [0.0]
    for r in range(rows - 1):
        ys.append(snap(ys[-1] + PLATE + (chan_gap if r in chan_tracks else PLATE_GAP)))
    xs = [snap(c * PX) for c in range(cols)]

    # units
    for r in range(rows):
        for c in range(cols):
            top.add(gdstk.Reference(unit_cell, (xs[c], ys[r])))

    track_y = {}                                                        # (channel, net) -> y of its tap track
    for r, tracks in chan_tracks.items():
        y0 = ys[r] + W + CAPM_M3_ENC + PLATE_GAP + TW / 2                 # capm.2b_a: 1.2 from the plate
        for tr in tracks:
            tr[1] = snap(y0 + tr[1])
            track_y.setdefault((r, tr[0]), tr[1])
    track_xmax = {}
    chan_xmax = {}

    inset = pad_inset()
    # taps
    for r in range(1, rows - 1):
        d = dirs[r]
        ch = r if d == 1 else r - 1
        slot = UP if d == 1 else DOWN
        for c in range(1, cols - 1):
            tnet, bnet = net_of(r, c)
            x0, y0 = xs[c], ys[r]
            # top plate: met4 stub from the pad into the channel, via3 onto its met3 track
            x = x0 + slot["top"]
            ty = track_y[(ch, tnet)]
            if d == 1:
                rect(top, M4, x - TW / 2, y0 + W - inset - TW, x + TW / 2, ty + TW / 2)
            else:
                rect(top, M4, x - TW / 2, ty - TW / 2, x + TW / 2, y0 + inset + TW)
            square(top, VIA3, x, ty, VIA3_W)
            track_xmax[(ch, tnet)] = max(track_xmax.get((ch, tnet), -1e9), x + TW / 2)
            # bottom plate: met3 tab, via2 0.14 off the capm (capm.8), met2 stub, via2 onto its track
            x = x0 + slot["bot"]
            by = track_y[(ch, bnet)]
            if d == 1:
                vy = y0 + W + CAPM_VIA2_SP + VIA2_W / 2
                rect(top, M3, x - VIA2_W / 2 - M3_VIA2_ENC, y0 + W, x + VIA2_W / 2 + M3_VIA2_ENC,
                     vy + VIA2_W / 2 + M3_VIA2_ENC)
                rect(top, M2, x - TW / 2, vy - TW / 2, x + TW / 2, by + TW / 2)
            else:
                vy = y0 - CAPM_VIA2_SP - VIA2_W / 2
                rect(top, M3, x - VIA2_W / 2 - M3_VIA2_ENC, vy - VIA2_W / 2 - M3_VIA2_ENC,
                     x + VIA2_W / 2 + M3_VIA2_ENC, y0)
                rect(top, M2, x - TW / 2, by - TW / 2, x + TW / 2, vy + TW / 2)
            square(top, VIA2, x, vy, VIA2_W)
            square(top, VIA2, x, by, VIA2_W)
            track_xmax[(ch, bnet)] = max(track_xmax.get((ch, bnet), -1e9), x + TW / 2)
            chan_xmax[ch] = max(chan_xmax.get(ch, -1e9), x + TW / 2)

    # dummy ring: met4 bridges between all neighbouring ring units; met3 bridges with via3 ties where
    # no channel lies between them (each ring unit is then shorted, top plate to bottom plate)
    ring = [(r, c) for r in range(rows) for c in range(cols) if r in (0, rows - 1) or c in (0, cols - 1)]
    ringset = set(ring)
    mid = W / 2
    for r, c in ring:
        x0, y0 = xs[c], ys[r]
        if (r, c + 1) in ringset and r in (0, rows - 1):                   # horizontal neighbour
            gx0, gx1 = x0 + W + CAPM_M3_ENC, xs[c + 1] - CAPM_M3_ENC
            rect(top, M3, gx0, y0 + mid - RING_W / 2, gx1, y0 + mid + RING_W / 2)
            rect(top, M4, x0 + W - inset - TW, y0 + mid - RING_W / 2, xs[c + 1] + inset + TW, y0 + mid + RING_W / 2)
            gx = (gx0 + gx1) / 2                                           # 0.64 from either capm: capm.5
            for dy in (-0.2, 0.2):
                square(top, VIA3, gx, y0 + mid + dy, VIA3_W)
        if (r + 1, c) in ringset and c in (0, cols - 1):                   # vertical neighbour
            y1 = ys[r + 1]
            rect(top, M4, x0 + mid - RING_W / 2, y0 + W - inset - TW, x0 + mid + RING_W / 2, y1 + inset + TW)
            if r not in chan_tracks:
                gy0, gy1 = y0 + W + CAPM_M3_ENC, y1 - CAPM_M3_ENC
                rect(top, M3, x0 + mid - RING_W / 2, gy0, x0 + mid + RING_W / 2, gy1)
                gy = (gy0 + gy1) / 2
                for dx in (-0.2, 0.2):
                    square(top, VIA3, x0 + mid + dx, gy, VIA3_W)
    top.add(gdstk.Label(dummy, (xs[0] + mid, ys[0] + mid), layer=M4_LABEL[0], texttype=M4_LABEL[1]))

    # spines right to left, grouped by branch like the tracks, with a dummy-net shield spine (or a gap
    # of branch_gap) between branches
    signal = {n for (ch, n) in track_y if n != dummy}
    dummy_tracks = any(tr[0] == dummy for tracks in chan_tracks.values() for tr in tracks)
    spines = []                                                         # [net, x]
    x = -CAPM_M3_ENC - SPINE_GAP - TW / 2
    done = set()
    groups = sorted({tuple(nets[b]) for row in assignment for b in row if b is not None})
    for g, (t, b) in enumerate(groups):
        todo = [n for n in ((t, b) if g % 2 == 0 else (b, t)) if n in signal and n not in done]
        if not todo:
            continue
        if spines:
            if shield and dummy_tracks:
                x -= TW + TS
                spines.append([dummy, snap(x)])
                x -= TW + TS
            else:
                x -= TW + branch_gap
        for k, n in enumerate(todo):
            if k:
                x -= TW + TS
                if (t, b) in shielded_pairs:
                    spines.append([dummy, snap(x)])                       # shield inside the branch
                    x -= TW + TS
            spines.append([n, snap(x)])
            done.add(n)
    if shield and dummy_tracks and spines:
        spines.insert(0, [dummy, snap(spines[0][1] + TW + TS)])
        spines.append([dummy, snap(spines[-1][1] - TW - TS)])
    if spines:
        assert max(sx for _, sx in spines) + TW / 2 + WIDE_M4_SP <= xs[0] + inset   # m4.5ab to the ring's pads
    assert (PX - W) / 2 - VIA3_W / 2 >= CAPM_VIA3_SP                              # capm.5 for the ring's ties
    spine_x = {n: sx for n, sx in spines if n != dummy}
    shield_x = [sx for n, sx in spines if n == dummy]

    # tracks: every track of a channel runs from the last spine to the channel's last tap, so that
    # neighbouring tracks couple over the same length in every branch (equal_tracks=True); otherwise a
    # signal track runs from its spine to its last tap. Dummy-net tracks meet the ring's met4 bridge in
    # column 0 and every shield spine.
    x_first = min([sx for _, sx in spines] + [xs[0] + mid])
    for ch, tracks in chan_tracks.items():
        if ch not in chan_xmax:
            continue
        for n, ty, _ in tracks:
            if n == dummy:
                vias = [xs[0] + mid] + shield_x                             # ring bridge, then shield spines
            else:
                vias = [spine_x[n]]
            x_start = x_first if equal_tracks else min(vias)
            x_end = chan_xmax[ch] if equal_tracks or n == dummy else track_xmax[(ch, n)]
            rect(top, M3, x_start - TW / 2, ty - TW / 2, x_end, ty + TW / 2)
            for vx in vias:
                square(top, VIA3, vx, ty, VIA3_W)
    pins = {}
    ys_all = [ty for (ch, tracks) in chan_tracks.items() if ch in chan_xmax for _, ty, _ in tracks]
    for n, x in spines:
        if n == dummy:
            lo, hi = min(ys_all) - TW / 2, max(ys_all) + TW / 2
        else:
            ys_n = [ty for (ch, nn), ty in track_y.items() if nn == n]
            lo, hi = min(ys_n) - TW / 2, max(ys_n) + TW / 2
            lo = min(lo, hi - 1.0)                                         # m4.4a area and room for the label
            top.add(gdstk.Label(n, (x, snap(lo + 0.3)), layer=M4_LABEL[0], texttype=M4_LABEL[1]))
            pins[n] = (x, snap(lo + 0.3))
        rect(top, M4, x - TW / 2, lo, x + TW / 2, hi)
    pins[dummy] = (xs[0] + mid, ys[0] + mid)
    chan_nets = {ch: [n for n, _, _ in tracks] for ch, tracks in chan_tracks.items()}

    # centroids, physical and in units of the column pitch, from the inner centre
    cx = (xs[1] + xs[cols - 2] + W) / 2
    cy = (ys[1] + ys[rows - 2] + W) / 2
    centroids = centroids_at(assignment, [x + W / 2 - cx for x in xs], [y + W / 2 - cy for y in ys])
    bb = top.bounding_box()
    info = {"xs": xs, "ys": ys, "channels": chan_nets, "tracks_per_channel": ntracks, "channel_gap": chan_gap,
            "pins": pins, "centroids_um": centroids, "bbox": bb, "nets": nets, "counts": dict(Counter(b for row in assignment for b in row if b is not None))}
    return top, info


# --------------------------------------------------------------------------------------------------
# common centroid

COPY = re.compile(r"(?:^|_)([ab])(?=_|$)")


def family(name):
    """The branch name with its copy letter (a token 'a' or 'b' between underscores) taken out."""
    return COPY.sub("_*", name, count=1)


def copy_of(name):
    m = COPY.search(name)
    return m.group(1) if m else ""


def common_centroid(counts, rows=None, cols=None, spread=True, verbose=True, families=None):
    """An assignment (with the dummy ring) whose branch centroids lie at the centre.

    counts: {branch: units}. rows, cols: the inner array (default: near square, rows even). Each branch
    gets point-symmetric pairs of cells (p and its mirror through the centre), so an even branch is
    centred exactly. Odd branches are taken two at a time: they share a mirror pair (one unit each, most
    central first), and one of each branch's pairs is moved by a cell or so to pull both centroids in to
    the parity limit of 0.5 / n pitch on each axis. spread=True deals the pairs out round-robin, weighted
    by count, so every branch is dispersed over the array; spread=False keeps each family (A and B copies,
    p and n sides) together, smallest families in the middle, which needs fewer tracks per channel.
    Within a family the A and B copies alternate. A family is the name less its copy token ('_a_' or
    '_b_'), or families[branch] where given. Prints each branch's centroid offset in units of pitch.
    """
    fam = (lambda b: families.get(b, family(b))) if families else family
    total = sum(counts.values())
    if rows is None or cols is None:
        cols = cols or math.ceil(math.sqrt(total))
        rows = rows or math.ceil(total / cols)
        rows += rows % 2
    if rows * cols < total:
        raise ValueError(f"{rows} x {cols} holds fewer than {total} units")

    def off(cell):  # doubled offsets from the centre, integers
        i, j = cell
        return (2 * i - (rows - 1), 2 * j - (cols - 1))

    def mirror(cell):
        return (rows - 1 - cell[0], cols - 1 - cell[1])

    def inside(cell):
        return 0 <= cell[0] < rows and 0 <= cell[1] < cols

    grid = {}
    free = {(i, j) for i in range(rows) for j in range(cols)}
    # one representative of each mirror pair, the upper half, in the order the pairs are dealt:
    # rows from the centre out, each row snaked
    reps = []
    for i in range(rows):
        for j in range(cols):
            m = mirror((i, j))
            if (i, j) > m:
                reps.append((i, j))
    reps.sort(key=lambda c: (abs(off(c)[0]), c[1] if (abs(off(c)[0]) // 2) % 2 == 0 else -c[1]))

    def put(cell, b):
        assert cell in free, cell
        free.discard(cell)
        grid[cell] = b

    order = sorted(counts, key=lambda b: (fam(b), copy_of(b), b))
    pairs = {b: counts[b] // 2 for b in counts}
    odd = sorted([b for b in counts if counts[b] % 2], key=lambda b: (counts[b], fam(b), copy_of(b)))
    central = sorted(reps, key=lambda c: (max(abs(off(c)[0]), abs(off(c)[1])), abs(off(c)[0]) + abs(off(c)[1])))
    centre = ((rows - 1) // 2, (cols - 1) // 2) if rows % 2 and cols % 2 else None
    if centre is not None and odd:
        put(centre, odd.pop(0))
    couples = []
    k = 0
    while odd:
        x = odd.pop(0)
        s = central[k]
        k += 1
        put(s, x)
        if odd:
            y = odd.pop(0)
            put(mirror(s), y)
            # the sum that parity allows: 0 on an axis of odd length, +-1/2 pitch (1 doubled) on an even one
            e = tuple((1 if v > 0 else -1) if v % 2 else 0 for v in off(s))
            d = ((e[0] - off(s)[0]) // 2, (e[1] - off(s)[1]) // 2)  # cell shift that pulls both in
            if d != (0, 0) and pairs[x] and pairs[y]:
                couples.append((x, y, d))
        # a lone odd branch leaves its mirror cell spare
    pending = {x: (y, d) for x, y, d in couples}

    # the sequence of pair slots
    if spread:
        slots = []
        for b in order:
            n = pairs[b]
            slots += [((k + 0.5) / n, order.index(b), b) for k in range(n)]
        seq = [b for _, _, b in sorted(slots)]
    else:
        fams = {}
        for b in order:
            fams.setdefault(fam(b), []).append(b)
        seq = []
        for f in sorted(fams, key=lambda f: (sum(counts[b] for b in fams[f]), f)):
            members = fams[f]
            left = {b: pairs[b] for b in members}
            while any(left.values()):
                for b in members:
                    if left[b]:
                        seq.append(b)
                        left[b] -= 1
    left = dict(pairs)
    it = iter(seq)

    def fits(p, d):
        """p and its mirror, p - d and its mirror: four free, distinct cells."""
        p2 = (p[0] - d[0], p[1] - d[1])
        cells = {p, mirror(p), p2, mirror(p2)}
        return inside(p2) and len(cells) == 4 and all(c in free for c in cells)

    for k, p in enumerate(reps):
        while p in free and mirror(p) in free:
            b = next((b for b in it if left[b] > 0), None)
            if b is None:
                break
            if b in pending and left[pending[b][0]] > 0:
                y, d = pending[b]
                # b takes p' and mirror(p') + d, y takes p' - d and mirror(p'); the sums move by +-d.
                # p' is p if it fits, else the next representative that does (p is then dealt again).
                p1 = next((c for c in [p] + reps[k + 1:] if fits(c, d)), None)
                if p1 is not None:
                    p2 = (p1[0] - d[0], p1[1] - d[1])
                    put(p1, b)
                    put(mirror(p2), b)
                    put(p2, y)
                    put(mirror(p1), y)
                    left[b] -= 1
                    left[y] -= 1
                    del pending[b]
                    continue
            put(p, b)
            put(mirror(p), b)
            left[b] -= 1
    if any(left.values()):
        # pairs that found no free mirror pair (after compensations): take any free pairs
        for b in order:
            while left[b] > 0:
                p = next(c for c in reps if c in free and mirror(c) in free)
                put(p, b)
                put(mirror(p), b)
                left[b] -= 1
    got = {}
    for b in grid.values():
        got[b] = got.get(b, 0) + 1
    assert got == {b: n for b, n in counts.items() if n}, (got, counts)

    assignment = [[None] * (cols + 2) for _ in range(rows + 2)]
    for (i, j), b in grid.items():
        assignment[i + 1][j + 1] = b
    if verbose:
        print(f"common centroid: {rows} x {cols} inner units, {total} used, {rows * cols - total} spare; "
              f"with the dummy ring {rows + 2} x {cols + 2}")
        for b, (dx, dy) in centroid_offsets(assignment).items():
            print(f"  {b:<14} {counts[b]:3d} units  centroid offset x {dx:+.4f}  y {dy:+.4f} pitch")
    return assignment


def centroids_at(assignment, x_of_col, y_of_row):
    """{branch: (x, y)}, the mean position of each branch's units, a unit of column c and row r at
    (x_of_col[c], y_of_row[r])."""
    sums = {}
    for r, row in enumerate(assignment):
        for c, b in enumerate(row):
            if b is not None:
                s = sums.setdefault(b, [0, 0.0, 0.0])
                s[0] += 1
                s[1] += x_of_col[c]
                s[2] += y_of_row[r]
    return {b: (s[1] / s[0], s[2] / s[0]) for b, s in sorted(sums.items())}


def centroid_offsets(assignment):
    """{branch: (dx, dy)} from the array centre, in units of the cell pitch (index space)."""
    rows, cols = len(assignment), len(assignment[0])
    return centroids_at(assignment, [c - (cols - 1) / 2 for c in range(cols)], [r - (rows - 1) / 2 for r in range(rows)])


def show(assignment, width=3):
    """The assignment as text, top row first; '.' for a dummy."""
    names = sorted({b for row in assignment for b in row if b is not None})
    tag = {b: chr(ord("A") + i) if i < 26 else chr(ord("a") + i - 26) for i, b in enumerate(names)}
    lines = ["".join((tag[b] if b is not None else ".").rjust(width) for b in row) for row in reversed(assignment)]
    return "\n".join(lines) + "\n" + "  ".join(f"{t}={b}" for b, t in tag.items())
