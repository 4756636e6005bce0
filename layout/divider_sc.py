"""Layout of the drawn core divider_sc (cells/divider_sc.spice), assembled from layout/mim.py and
layout/leaves.py with gdstk.   Usage: python3 layout/divider_sc.py OUT.gds   (writes cell divider_sc)

Floorplan, bottom to top (plain, no router):
  - the MIM array of the branches but int1's reference and input (mim.array, dummy net vss), its met4
    net spines on its left; those two (r1*, s1*) in an array of their own at the row's right end, one
    column a net under its two tgates (ref_array);
  - the lower channel: straight met3 tracks for the nets of the leaves' a and ctl pins;
  - one row of the 126 switch leaves, a gap between leaves for the met2 stubs, the reference array's
    tgates at its right end above their columns;
  - the upper channel: met3 tracks for the nets of the b and ctlb pins.
A pin reaches its track by via1, a vertical met2 stub and via2. An array net's met4 spine runs up
from the array through the channels (met4 crosses met1..met3 freely) and meets its tracks by via3.
"""

import json
import os
import re
import sys
from collections import Counter

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaves  # noqa: E402
import mim  # noqa: E402
from mim import rect, square, snap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "divider_sc.spice")

from layers import M2, M3, M3_LABEL, M4, M4_LABEL, VIA1, VIA2, VIA3  # noqa: E402
from layers import MET1 as M1, MET1_LABEL as M1_LABEL  # noqa: E402

# ---- rules used by the routing (sky130A_mr.drc names) ----
VIA1_W = 0.15        # via.1a
V1_PAD = 0.32        # met2 around via1: 0.085 on all sides (m2.4 0.055, m2.5 0.085), so any side may be the long one
STUB_W = 0.26        # met2 stub: >= m2.1 0.14; as wide as a via1 pad's short side
V2_PAD = 0.40        # met2 around via2 0.2: 0.1 all round (via2.4 0.04, via2.4a 0.085)
TW, TP = mim.TW, mim.TP  # met3 track / met4 spine 0.4 wide on a 0.7 pitch (m3.2 / m4.2 0.3 spacing)
GAP = 0.6            # between leaves: one met2 column (0.26) for the a stub of the right leaf and the b
                     # stub of the left leaf, 0.17 clear of both leaves' edges; the stubs' via2 pads (0.4)
                     # then stay >= 0.375 apart in the channels (m2.2 0.14)
A_VIA_Y = 1.30       # via1 on the a strap (0.99-2.375), low: its jog clears the ctl via pad (top 0.865) by 0.275
B_VIA_Y = 2.00       # via1 on the b strap, high: its jog clears the ctlb via pad (bottom 2.5) by 0.34,
                     # and the a jog in the same column (top 1.46) by 0.38
ARRAY_MARGIN = 2.0   # array top (ring met3) to the first lower track edge: capm.2b 1.2, Magic capm.11 1.34
ROW_MARGIN = 0.6     # track edge to the row's edge: only met2 stubs cross there
SPINE_GAP = 1.0      # from the array's last spine to the first spine of our own (>= m4.2 0.3)
BAND_MARGIN = 3.0    # lower channel's top track to the band, and the band to the row
X_NETS = ["cmpan", "cmpap", "cmpbp", "cmpbn"]   # x columns: the bottom plate (the copy's x input, driven by
                     # its tgates) rises on met4 beside the column to the top of the upper channel, so that
                     # the comparator node is the strap, its band piece and two a stubs
REF_ORDER = ["r1apt", "r1ant", "r1bnt", "r1bpt", "s1apl", "s1anl", "s1bnl", "s1bpl",
             "aadp", "aadn", "abdp", "abdn"] + X_NETS
                     # top plates of the reference array: int1's reference and input, the adders' dither
                     # plates, which face y as the reference does, and the adders' x plates, whose top
                     # plates are the comparator nodes, a short strap from the plates to their own two tgates
DROP_GAP = 2.2       # extra gap before each local-ctl group (the tgates, the input nswitches) for its met4 drops
ROW_X0 = 8.0         # first leaf's left edge: room on the left for the vss tie to the dummy ring


def parse(path):
    """Ports, capacitor branches {(top, bot): count} and switch instances [(name, cell, {pin: net})]."""
    text = open(path).read()
    ports = re.search(r"^\.subckt\s+divider_sc\s+(.*)$", text, re.M).group(1).split()
    caps = Counter()
    sw = []
    pins = {"tgate": "a b ctl ctlb vdd vss".split(), "nswitch": "a b ctl vss".split()}
    for line in text.splitlines():
        tok = line.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        if "sky130_fd_pr__cap_mim_m3_1" in tok:
            caps[(tok[1], tok[2])] += 1                              # first terminal is the top plate
        elif tok[-1] in pins:
            sw.append((tok[0], tok[-1], dict(zip(pins[tok[-1]], tok[1:-1]))))
    return ports, caps, sw


def fam(top_net):
    """Family of a branch: its top net with the copy letter taken out (s1ap -> s1*p, aavp -> a*vp,
    oapvl -> o*pvl), so that common_centroid interleaves copies A and B; the shared integrating
    branches (o1n, vg1p, ...) have no copy and are their own family."""
    m = re.match(r"^(s1|s2|r1|a|o)([ab])(.+)$", top_net)
    return f"{m.group(1)}*{m.group(3)}" if m else top_net


def build():
    ports, caps, switches = parse(NETLIST)
    # ---- MIM array: 20 x 22 inner units (440 dealt, 396 drawn: the cells of int1's input, the dither and
    # the x plates, which the reference array holds, are left as dummies) in a dummy ring,
    # 22 x 24 with it, families kept together
    # (spread=False: fewer tracks a channel), the dummy net tied to vss ----
    ref = {(t, b): n for (t, b), n in caps.items() if t in REF_ORDER}
    # the main array's assignment is dealt with the input branches still in it (so that the other
    # branches keep their cells, spines and channel tracks), and their cells then left as dummies
    main = {k: v for k, v in caps.items() if not k[0].startswith("r1")}
    counts = {f"{t}__{b}": n for (t, b), n in sorted(main.items())}
    nets = {f"{t}__{b}": (t, b) for (t, b) in main}
    families = {k: fam(t) for k, (t, _) in nets.items()}
    assignment = mim.common_centroid(counts, rows=20, cols=22, spread=False, families=families, verbose=False)
    moved = {f"{t}__{b}" for (t, b) in ref}
    assignment = [[None if cell in moved else cell for cell in row] for row in assignment]
    nets = {k: v for k, v in nets.items() if k not in moved}
    # every branch gets a vss track and spine between its plates' tracks: side by side they put 1.7 to
    # 3.6 Cu across each branch, 90 % more than int2's 2 input units and 57 % more than the adder's 3 for x
    arr, info = mim.array(22, 24, assignment, nets=nets, dummy="vss", name="divider_mim", shielded=sorted(set(nets.values())))
    top = gdstk.Cell("divider_sc")
    top.add(gdstk.Reference(arr))
    (ax0, ay0), (ax1, ay1) = info["bbox"]
    spine_x = {n: xy[0] for n, xy in info["pins"].items() if n != "vss"}   # array nets -> met4 spine x
    spine_lo = {n: xy[1] for n, xy in info["pins"].items() if n != "vss"}  # a y on that spine (its label)

    # ---- leaves: netlist order, GAP before each leaf and after the last ----
    cells = {"tgate": leaves.tgate(), "nswitch": leaves.nswitch()}
    H = leaves.CELL_H
    pin_x = {}
    for name, c in cells.items():
        pin_x[name] = {lab.text: lab.origin[0] for lab in c.get_labels() if lab.text not in ("vdd", "vss")}
    width = {name: c.bounding_box()[1][0] for name, c in cells.items()}

    # stubs: (net, x, channel, ...) gathered first, then the channels get their tracks
    rt = {t for (t, b) in ref}
    rb = {b for (t, b) in ref if t not in X_NETS}
    bottom_of = {t: b for (t, b) in ref}
    rsw = [sw for sw in switches if sw[2]["a"] in rt]
    rtg = [sw for t in REF_ORDER for sw in rsw if sw[2]["a"] == t and sw[1] == "tgate"]
    assert len(rtg) == sum(3 if n.startswith("a") else 2 for n in REF_ORDER)
    rns = [sw for sw in switches if sw[2]["a"] in rb and sw[2]["a"].startswith("r1")] + \
          [sw for sw in switches if sw[2]["a"] in rb and sw[2]["a"].startswith("s1")]
    s1ns = [sw for sw in rns if sw[2]["a"].startswith("s1")]
    r1ns = [sw for sw in rns if sw not in s1ns]
    # main row: the other switches, then the reference and input nswitches; the reference and input
    # tgates sit in the same row further right, a pair above each column of the reference array
    main_row = [sw for sw in switches if sw not in rtg and sw not in rns] + r1ns + s1ns
    # local ctl groups: the reference and input nswitches and the reference array's tgates take their ctl
    # nets on short local tracks just under the row, each with met4 drops to the lower channel left of it,
    # so that no ctl stub crosses a bottom-plate track (the steering bits' stubs crossing the bottom plates
    # put 1 to 3.6 fF on them, a charge that follows the bit) or a top-plate stub
    groups = [rtg, s1ns, r1ns]
    in_group = {sw[0]: g for g, grp in enumerate(groups) for sw in grp}
    x = ROW_X0
    xplace = {}
    for inst, kind, pn in main_row:
        for grp in (r1ns, s1ns):
            if inst == grp[0][0]:        # room for the ctl drops left of the group
                x += max(DROP_GAP, 1.2 + len({sw[2]["ctl"] for sw in grp}) * TP + 0.4)
        xplace[inst] = x
        x += width[kind] + GAP
    main_end = x
    # the group's ctl nets that other leaves also use drop to their lower-channel track; the dither selects
    # serve these tgates alone and are labelled on their local track
    tg_ctl = sorted({sw[2]["ctl"] for sw in rtg})
    shared = [n for n in tg_ctl if any(sw[2]["ctl"] == n for sw in main_row if sw[0] not in in_group)]
    drops = {0: {n: snap(main_end + 1.0 + k * TP) for k, n in enumerate(shared)}}
    cols = ref_columns(max(drops[0].values()) + TW / 2)
    for n, (cx, _) in cols["column"].items():
        pair = [sw for sw in rtg if sw[2]["a"] == n]
        for k, (inst, kind, _) in enumerate(pair):
            xplace[inst] = snap(cx + PAIR_DX + k * (width[kind] + GAP))
    switches = main_row + sorted(rtg, key=lambda sw: xplace[sw[0]])

    places = []
    bstubs = []                          # (net, x) of the reference top-plate stubs
    low, up = [], []                     # (net, x) of each stub
    for inst, kind, pn in switches:
        x = xplace[inst]
        places.append((kind, x))
        px = pin_x[kind]
        (bstubs if pn["a"] in rt else low).append((pn["a"], snap(x - GAP / 2)))  # a: left gap column
        if inst not in in_group:
            low.append((pn["ctl"], snap(x + px["ctl"])))  # ctl: straight down from its pad
        up.append((pn["b"], snap(x + width[kind] + GAP / 2)))  # b: right gap column
        if "ctlb" in pn:
            up.append((pn["ctlb"], snap(x + px["ctlb"])))  # ctlb: straight up from its pad
    row_x1 = max(x + width[kind] for kind, x in places) + GAP

    low_nets = sorted({n for n, _ in low} - rb)
    up_nets = sorted({n for n, _ in up})
    # nets in both channels that the array does not carry: a met4 spine of their own, left of the
    # array's spines, so that the tracks join outside the row
    own = [n for n in sorted(set(low_nets) & set(up_nets)) if n not in spine_x]
    x_own0 = min(spine_x.values()) - mim.TW / 2 - SPINE_GAP - TW / 2
    for k, n in enumerate(own):
        spine_x[n] = snap(x_own0 - k * TP)

    # the x inputs' tracks at the top of the upper channel, a free slot between two, crossed by no stub;
    # vcm's track, which spans the channel, under them as their shield: next to vg1p's track the x input
    # put 2.5 fF on int1's virtual ground
    xbot = [bottom_of[t] for t in X_NETS]
    up_nets = [n for n in up_nets if n not in xbot and n != "vcm"] + ["vcm"]
    up_slots = {n: len(up_nets) + 1 + 3 * k for k, n in enumerate(xbot)}

    # ---- channel y positions ----
    low_y0 = ay1 + ARRAY_MARGIN + TW / 2
    low_y = {n: snap(low_y0 + k * TP) for k, n in enumerate(low_nets)}
    # the bottom-plate nets at the channel's top, a free slot between two
    bottom = {t: b for (t, b) in ref}
    bot_order = [bottom[t] for t in BOT_SEQ]
    for k, b in enumerate(bot_order):
        low_y[b] = snap(low_y0 + (len(low_nets) + 3 * (len(bot_order) - 1 - k)) * TP)
    low_nets = low_nets + bot_order
    # the reference top-plate band between the lower channel and the row: one short piece per net, over
    # its own column
    band_top = max(low_y.values()) + TW / 2 + BAND_MARGIN
    band_y = {n: snap(band_top + TW / 2) for n in REF_ORDER}
    # the tgates' ctl nets (p1d, p2d) on a short local band between the top-plate band and the row, so
    # that no ctl stub crosses a top-plate track; each joins its lower-channel track by a met4 drop left
    # of the band
    gnets = [sorted({sw[2]["ctl"] for sw in grp}) for grp in groups]
    lvl_y = [snap(max(band_y.values()) + TW / 2 + BAND_MARGIN + TW / 2 + k * TP) for k in range(max(map(len, gnets)))]
    row_y = snap(lvl_y[-1] + TW / 2 + ROW_MARGIN)
    up_y0 = row_y + H + ROW_MARGIN + TW / 2
    up_y = {n: snap(up_y0 + k * TP) for k, n in enumerate(up_nets)}
    up_y.update({n: snap(up_y0 + k * TP) for n, k in up_slots.items()})
    up_ends = {bottom_of[t]: x_riser(cols, t) for t in X_NETS}   # x inputs: the upper track runs on to the riser

    # ---- row: leaves, and the gaps filled with the leaves' full-width bands so that wells, implants,
    # taps and rails stay continuous (nwell.2a 1.27, nsd/psd/lvtn spacing 0.38) ----
    for kind, lx in places:
        top.add(gdstk.Reference(cells[kind], (lx, row_y)))
    ends = [lx + width[kind] for kind, lx in places]
    gaps = [(places[0][1] - GAP, places[0][1])] + [(e, lx) for e, (_, lx) in zip(ends, places[1:])] + \
        [(row_x1 - GAP, row_x1)]
    L = leaves
    for g0, g1 in gaps:
        def band(layer, y0, y1):
            rect(top, layer, g0, row_y + y0, g1, row_y + y1)
        band(L.TAP, *L.PTAP_Y)
        band(L.PSDM, 0, L.PTAP_Y[1] + L.IMPLANT_ENC)
        band(L.NSDM, L.NTAP_Y[0] - L.IMPLANT_ENC, H)
        band(L.NWELL, L.NWELL_Y, H)
        band(L.NSDM, L.NDIFF_Y - L.IMPLANT_ENC, L.NWELL_Y)
        band(L.PSDM, L.NWELL_Y, L.PDIFF_Y + L.W_DEV + L.IMPLANT_ENC)
        band(L.LVTN, *L.LVTN_Y)
        for (t0, t1) in (L.PTAP_Y, L.NTAP_Y):
            cy = (t0 + t1 - L.CUT) / 2
            band(L.LI, cy, cy + L.CUT)
    # the p+ tap runs to both ends of the row: its psdm goes on 0.125 past each end (psd.5a)
    for x0, x1 in ((gaps[0][0] - L.IMPLANT_ENC, gaps[0][0]), (row_x1, row_x1 + L.IMPLANT_ENC)):
        rect(top, L.PSDM, x0, row_y, x1, row_y + L.PTAP_Y[1] + L.IMPLANT_ENC)
    # met1 rails: the whole row, and on to the left for the vss tie
    rail_x0 = 0.5
    rect(top, M1, rail_x0, row_y + L.VSS_RAIL[0], row_x1, row_y + L.VSS_RAIL[1])
    rect(top, M1, rail_x0, row_y + L.VDD_RAIL[0], row_x1, row_y + L.VDD_RAIL[1])
    top.add(gdstk.Label("vss", (rail_x0 + 0.5, row_y + sum(L.VSS_RAIL) / 2), layer=68, texttype=5))
    top.add(gdstk.Label("vdd", (rail_x0 + 0.5, row_y + sum(L.VDD_RAIL) / 2), layer=68, texttype=5))

    # ---- stubs in the row: via1 on the pin, met2 jog to the gap column for a and b ----
    def via1(cx, cy):
        square(top, VIA1, cx, cy, VIA1_W)
        square(top, M2, cx, cy, V1_PAD)

    ctlstubs = []
    for (inst, kind, pn), (_, lx) in zip(switches, places):
        px = pin_x[kind]
        # a: via1 low on the strap, jog left to the gap column, down to its track
        ax, ay = lx + px["a"], row_y + A_VIA_Y
        cx = lx - GAP / 2
        via1(ax, ay)
        rect(top, M2, cx - STUB_W / 2, ay - V1_PAD / 2, ax, ay + V1_PAD / 2)
        rect(top, M2, cx - STUB_W / 2, {**low_y, **band_y}[pn["a"]], cx + STUB_W / 2, ay + V1_PAD / 2)
        # b: via1 high on the strap, jog right to the gap column, up to its track
        bx, by = lx + px["b"], row_y + B_VIA_Y
        cx = lx + width[kind] + GAP / 2
        via1(bx, by)
        rect(top, M2, bx, by - V1_PAD / 2, cx + STUB_W / 2, by + V1_PAD / 2)
        rect(top, M2, cx - STUB_W / 2, by - V1_PAD / 2, cx + STUB_W / 2, up_y[pn["b"]])
        # ctl: straight down from the low pad
        gx, gy = lx + px["ctl"], row_y + L.PC_N_Y + L.CUT / 2
        via1(gx, gy)
        if inst in in_group:
            g = in_group[inst]
            cy = lvl_y[gnets[g].index(pn["ctl"])]
            ctlstubs.append((g, pn["ctl"], gx))
        else:
            cy = low_y[pn["ctl"]]
        rect(top, M2, gx - STUB_W / 2, cy, gx + STUB_W / 2, gy)
        if "ctlb" in pn:
            gy = row_y + L.PC_P_Y + L.CUT / 2
            via1(gx, gy)
            rect(top, M2, gx - STUB_W / 2, gy, gx + STUB_W / 2, up_y[pn["ctlb"]])

    # ---- channels: via2 at each stub's end, one straight met3 track per net from its spine (or first
    # stub) to its last stub ----
    labelled = {"vss", "vdd"}               # on the row's rails; the array's own labels sit in its subcell,
                                            # and signoff wants every port labelled on a shape of the top cell
    for stubs, ys in ((low, low_y), (up, up_y)):
        for n, sx in stubs:
            square(top, VIA2, sx, ys[n], mim.VIA2_W)
            square(top, M2, sx, ys[n], V2_PAD)
        for n, ty in ys.items():
            xs = [sx for nn, sx in stubs if nn == n]
            x0 = min(xs) - V2_PAD / 2
            if n in spine_x:
                x0 = min(x0, spine_x[n] - TW / 2)
                square(top, VIA3, spine_x[n], ty, mim.VIA3_W)
            x1 = max(xs) + V2_PAD / 2
            if ys is up_y and n in up_ends:
                x1 = max(x1, up_ends[n] + TW / 2)
            rect(top, M3, x0, ty - TW / 2, x1, ty + TW / 2)
            if n in ports and n not in labelled:
                top.add(gdstk.Label(n, (snap(max(xs)), ty), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
                labelled.add(n)

    # ---- spines: the array's run up from their label to their highest track; our own join both tracks
    for n, sx in spine_x.items():
        ys = [y[n] for y in (low_y, up_y) if n in y]
        lo = spine_lo.get(n, min(ys) - TW / 2 if ys else None)
        if not ys:
            ys = [lo + 0.5]                 # a port the array alone carries: a short top-cell piece to label
        rect(top, M4, sx - TW / 2, lo, sx + TW / 2, max(ys) + TW / 2)
        if n in ports and n not in labelled:
            top.add(gdstk.Label(n, (sx, max(ys)), layer=M4_LABEL[0], texttype=M4_LABEL[1]))
            labelled.add(n)

    # ---- vss tie: a 2 um met4 strap from the top-left ring unit's met4 pad (dummy net) straight up to
    # the row's vss rail, left of the first leaf; via3 / via2 / via1 side by side (no stacked vias) ----
    xs_arr, ys_arr = info["xs"], info["ys"]
    ux, uy = xs_arr[0] + mim.W / 2, ys_arr[-1] + mim.W / 2         # centre of the top-left ring unit
    vy = row_y + sum(L.VSS_RAIL) / 2
    rect(top, M4, ux - 1.0, uy, ux + 1.0, vy + TW / 2)
    for dx in (-0.6, 0.0, 0.6):
        square(top, VIA3, ux + dx, vy, mim.VIA3_W)
    rect(top, M3, ux - 0.9, vy - TW / 2, ux + 2.1, vy + TW / 2)
    square(top, VIA2, ux + 1.4, vy, mim.VIA2_W)
    rect(top, M2, ux + 1.2 - 0.1, vy - V2_PAD / 2, ux + 2.9, vy + V2_PAD / 2)
    square(top, VIA1, ux + 2.6, vy, VIA1_W)

    # ---- local ctl band: via2 on each tgate ctl stub, a met3 track left to a met4 drop onto the net's
    # lower-channel track (extended right to the drop) ----
    place_x = {sw[0]: lx for sw, (_, lx) in zip(switches, places)}
    for g, grp in enumerate(groups):
        first_a = snap(place_x[grp[0][0]] - GAP / 2)          # the group's first a stub column
        for k, n in enumerate(gnets[g]):
            xs_n = [sx for gg, nn, sx in ctlstubs if nn == n and gg == g]
            for sx in xs_n:
                square(top, VIA2, sx, lvl_y[k], mim.VIA2_W)
                square(top, M2, sx, lvl_y[k], V2_PAD)
            if n not in low_y:           # a net of these leaves alone: labelled on its local track
                rect(top, M3, min(xs_n) - V2_PAD / 2, lvl_y[k] - TW / 2, max(xs_n) + V2_PAD / 2, lvl_y[k] + TW / 2)
                if n in ports and n not in labelled:
                    top.add(gdstk.Label(n, (snap(max(xs_n)), lvl_y[k]), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
                    labelled.add(n)
                continue
            xd = drops[g][n] if g in drops else snap(first_a - 1.2 - k * TP)
            assert g in drops or xd - TW / 2 > first_a - max(DROP_GAP, 1.2 + len(gnets[g]) * TP + 0.4) - GAP + 0.3, xd
            rect(top, M3, xd - TW / 2, lvl_y[k] - TW / 2, max(xs_n) + V2_PAD / 2, lvl_y[k] + TW / 2)
            rect(top, M4, xd - TW / 2, low_y[n] - TW / 2, xd + TW / 2, lvl_y[k] + TW / 2)
            square(top, VIA3, xd, lvl_y[k], mim.VIA3_W)
            square(top, VIA3, xd, low_y[n], mim.VIA3_W)
            x_last = max(sx for nn, sx in low if nn == n)
            if x_last < xd:
                rect(top, M3, x_last, low_y[n] - TW / 2, xd + TW / 2, low_y[n] + TW / 2)

    # ---- reference array under its tgates, its top-plate straps up to the band ----
    refinfo = ref_array(top, ref, cols, bstubs, band_y, low_y, info, low, up_y)
    for n in X_NETS:                     # the comparator nodes: ports, labelled on their band piece
        cx = cols["column"][n][0]
        top.add(gdstk.Label(n, (snap(cx + PAIR_DX - GAP / 2), band_y[n]), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
        labelled.add(n)

    missing = [p for p in ports if p not in labelled and p not in ("vdd", "vss")]
    assert not missing, missing

    # names for the document plot: blocks, then the main nets where they leave the arrays
    (rx0, ry0), (rx1, ry1) = refinfo["bbox"]
    notes = [("main MIM array", ax0 + 10, (ay0 + ay1) / 2, 14),
             ("int1 and int2 integrating, int2 input, adders' v1, v2", ax0 + 10, (ay0 + ay1) / 2 - 22, 7),
             ("int1 reference, input", rx0, ry0 - 16, 7), ("dither and x plates", rx0, ry0 - 26, 7),
             ("switch row", ROW_X0, row_y + H + 2, 7),
             ("lower channel", ax1 + 5, low_y0, 7), ("upper channel", ROW_X0, max(up_y.values()) + 3, 7)]
    spines = [spine_x[n] for n in ("vg1p", "vg1n", "o1p", "o1n")]
    notes += [("met4 spines", min(spine_x.values()) - 2, ay0 + 60, 6),
              ("vg1p vg1n o1p o1n", min(spines) - 2, ay0 + 50, 5),
              ("refp refn vcm", rx0, max(up_y.values()) + 3, 6)]
    return top, {"notes": notes, "ref": refinfo, "low": len(low_nets), "up": len(up_nets), "own": own, "array": info["bbox"], "row": (ROW_X0, row_x1)}


# columns left to right, mirrored about the centre so that every branch's centroid is the array's:
# None a full dummy column (vss), "-" dummies in the input rows only, so that every reference column has
# a column with input-row units on either side
REF_COLS = [None, "s1apl", "aadp", "r1apt", "s1bpl", "abdp", "r1bpt", "-",
            "r1bnt", "abdn", "s1bnl", "r1ant", "aadn", "s1anl", None,
            "cmpan", "cmpap", "+", "cmpbp", "cmpbn", "+"]
            # right of them the adders' x columns, a copy's p and n side by side between two dummy
            # columns ("+": dummies in the x rows only), so that p and n see the same neighbours
REF_ROWS = 20
INPUT_ROWS = [8, 9, 10, 11]          # the middle rows: the input units share the reference's centroid
X_ROWS = [17, 18, 19]                # the top rows, under the band: the comparator node's strap is 20 um
X_RISER_DX = 0.56                    # the x input's riser from the column's left edge (capm): on the
                                     # bridges' line, 1.74 left of the strap (m4.2 0.3)
PAIR_DX = -1.0       # first tgate of a pair from its column's centre: the strap's via3 lands between the two
                     # a stubs (cx - 1.3, cx + 0.54), 0.54 from either via2
REF_MARGIN = 1.5     # band to the array's top plate edge, and plate to bus: >= capm.2b 1.2, Magic capm.11 1.34
BUS_P = 2.4          # bottom-plate buses and risers: 2.0 apart, against bottom-to-bottom coupling
BOT_SEQ = ["r1apt", "s1apl", "s1anl", "s1bnl", "s1bpl", "r1ant", "r1bpt", "r1bnt",
           "aadp", "aadn", "abdp", "abdn"]   # bottom nets' buses, by top plate, from the array down (risers
                     # and lower-channel slots the other way round): the input nets together, between two
                     # reference nets, p and n of a copy side by side, the adder nodes last


def col_rows(n):
    """Rows that a column's units fill."""
    if n is None:
        return list(range(REF_ROWS))
    if n == "+" or n in X_NETS:
        return X_ROWS
    return list(range(REF_ROWS)) if n.startswith("r1") else INPUT_ROWS       # input and dither: 4 units


def ref_unit():
    """A MIM unit for the reference array: capm, met3 plate and one column of via3 under the
    column's 0.4 um met4 strap (no pad: the strap is the contact), so that the top plate's met4
    covers 2 um2 of the bottom plate instead of 22."""
    cell = gdstk.Cell("mim_ref_unit")
    W = mim.W
    rect(cell, mim.CAPM, 0, 0, W, W)
    rect(cell, M3, -mim.CAPM_M3_ENC, -mim.CAPM_M3_ENC, W + mim.CAPM_M3_ENC, W + mim.CAPM_M3_ENC)
    for i in range(11):
        square(cell, VIA3, W / 2, 0.5 + 0.4 * i, mim.VIA3_W)
    return cell


def ref_columns(x_left):
    """x of the bottom nets' risers and of the array's columns, right of x_left."""
    E = mim.CAPM_M3_ENC
    x_v = {t: snap(x_left + 1.0 + (len(BOT_SEQ) - 1 - k) * BUS_P) for k, t in enumerate(BOT_SEQ)}
    X0 = snap(max(x_v.values()) + TW / 2 + REF_MARGIN + E)            # capm left edge of column 0
    xs = [snap(X0 + c * mim.PX) for c in range(len(REF_COLS))]
    column = {n: (snap(xs[c] + mim.W / 2), c) for c, n in enumerate(REF_COLS) if n not in (None, "-", "+")}
    return {"x_v": x_v, "xs": xs, "column": column}


def x_riser(cols, n):
    """x of the riser of an x column's bottom plate."""
    return snap(cols["xs"][cols["column"][n][1]] + X_RISER_DX)


def ref_array(top, ref, cols, bstubs, band_y, low_y, info, low, up_y):
    """The 80 reference, 16 input, 16 dither and 12 x units, one column a net (REF_COLS), between dummy
    columns tied to vss; the reference columns fill all REF_ROWS rows, the input columns the middle rows, so that K = 5
    is set by units of one array. Top plates: one met4 strap up each column over its own units to the
    band, where a short met3 piece meets the net's two tgates straight above. Bottom plates: met3 bridges
    down each column, out at the bottom to one met3 bus a net below the array, and by a met4 riser left of
    the array up to the net's lower-channel track, which runs left to its nswitches."""
    W, PX = mim.W, mim.PX
    E = mim.CAPM_M3_ENC
    unit = ref_unit()
    bots = {t: b for (t, b) in ref}
    assert all(len(col_rows(n)) == ref[(n, bots[n])] for n in cols["column"])
    assert sorted(cols["column"]) == sorted(REF_ORDER)
    xs = cols["xs"]
    x_v = {bots[t]: x for t, x in cols["x_v"].items()}
    ytop = min(band_y.values()) - TW / 2 - REF_MARGIN - E              # top capm edge of the top row
    Y0 = snap(ytop - W - (REF_ROWS - 1) * PX)
    ys = [snap(Y0 + r * PX) for r in range(REF_ROWS)]
    dummy_rows = {c: col_rows(n) for c, n in enumerate(REF_COLS) if n in (None, "-", "+")}
    for c, x in enumerate(xs):
        n = REF_COLS[c]
        for r in (dummy_rows[c] if c in dummy_rows else col_rows(n)):
            top.add(gdstk.Reference(unit, (x, ys[r])))
    # bottom-plate buses below the array, one per net
    bus_y = {bots[t]: snap(Y0 - E - REF_MARGIN - TW / 2 - k * BUS_P) for k, t in enumerate(BOT_SEQ)}
    last_sig = max(c for n, (_, c) in cols["column"].items() if n not in X_NETS)
    tab_dx = 0.7                                                       # bottom tab / bridge x in a column
    x_end_bus = xs[last_sig] + tab_dx + V2_PAD / 2
    for n, (cx, c) in cols["column"].items():
        x = xs[c]
        b = bots[n]
        rows = col_rows(n)
        # top: strap from the lowest via up to the band, a via3 on the net's own piece
        rect(top, M4, cx - TW / 2, ys[rows[0]] + 0.3, cx + TW / 2, band_y[n] + TW / 2)
        square(top, VIA3, cx, band_y[n], mim.VIA3_W)
        xs_n = [sx for nn, sx in bstubs if nn == n]
        assert len(xs_n) in (2, 3) and min(xs_n) < cx - 0.4 and max(xs_n) > cx + 0.4, (n, xs_n, cx)
        for sx in xs_n:
            square(top, VIA2, sx, band_y[n], mim.VIA2_W)
            square(top, M2, sx, band_y[n], V2_PAD)
        rect(top, M3, min(xs_n) - V2_PAD / 2, band_y[n] - TW / 2, max(xs_n) + V2_PAD / 2, band_y[n] + TW / 2)
        # bottom: bridges at the column's left, clear of the strap
        for r0, r1 in zip(rows, rows[1:]):
            rect(top, M3, x - E + 0.2, ys[r0] + W + E, x - E + 1.2, ys[r1] - E)
        if n in X_NETS:
            # the x input: a tab up from the top unit's plate, via3 0.3 clear of the capm (capm.5 0.14),
            # and a met4 riser straight up over the band and the row to its track at the channel's top
            xr = x_riser(cols, n)
            vy3 = snap(ys[rows[-1]] + W + 0.45)
            rect(top, M3, x - E + 0.2, ys[rows[-1]] + W + E - 0.1, x - E + 1.2, vy3 + 0.2)
            square(top, VIA3, xr, vy3, mim.VIA3_W)
            rect(top, M4, xr - TW / 2, vy3 - TW / 2, xr + TW / 2, up_y[b] + TW / 2)
            square(top, VIA3, xr, up_y[b], mim.VIA3_W)
            continue
        tx = x + tab_dx
        vy = Y0 - E - 0.3
        rect(top, M3, tx - 0.2, vy - 0.2, tx + 0.2, ys[rows[0]] - E)
        square(top, VIA2, tx, vy, mim.VIA2_W)
        rect(top, M2, tx - 0.2, bus_y[b] - 0.2, tx + 0.2, vy + 0.2)
        square(top, VIA2, tx, bus_y[b], mim.VIA2_W)
    # buses, risers and the lower-channel tracks' extensions
    for t in REF_ORDER:
        if t in X_NETS:
            continue
        b = bots[t]
        rect(top, M3, x_v[b] - TW / 2, bus_y[b] - TW / 2, x_end_bus, bus_y[b] + TW / 2)
        rect(top, M4, x_v[b] - TW / 2, bus_y[b] - TW / 2, x_v[b] + TW / 2, low_y[b] + TW / 2)
        square(top, VIA3, x_v[b], bus_y[b], mim.VIA3_W)
        square(top, VIA3, x_v[b], low_y[b], mim.VIA3_W)
        x_last = max(sx for nn, sx in low if nn == b)
        rect(top, M3, x_last, low_y[b] - TW / 2, x_v[b] + TW / 2, low_y[b] + TW / 2)
    # dummy units: bottom plates bridged under the strap with via3 ties, the strap down to a met4 bar
    # that runs left to the main array's dummy ring (vss)
    y_bar = snap(min(bus_y.values()) - TW / 2 - 1.0 - 0.5)
    for c, rows in dummy_rows.items():
        cx = xs[c] + W / 2
        for r0, r1 in zip(rows, rows[1:]):
            g0, g1 = ys[r0] + W + E, ys[r1] - E
            rect(top, M3, cx - 0.5, g0, cx + 0.5, g1)
            square(top, VIA3, cx, (g0 + g1) / 2, mim.VIA3_W)
        rect(top, M4, cx - TW / 2, y_bar - 0.5, cx + TW / 2, ys[rows[-1]] + W - 0.3)
    ring_x = info["xs"][-1] + W / 2
    ay = info["ys"]
    assert ay[0] + W < y_bar - 0.5 and y_bar + 0.5 < ay[-1], (y_bar, ay[0], ay[-1])
    rect(top, M4, ring_x, y_bar - 0.5, xs[-1] + W / 2 + TW / 2, y_bar + 0.5)
    return {"bbox": ((xs[0] - E, min(bus_y.values()) - TW / 2), (xs[-1] + W + E, ys[-1] + W + E))}


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "divider_sc.gds"
    top, stats = build()
    lib = gdstk.Library("divider_sc", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(out)
    with open(os.path.splitext(out)[0] + ".notes.json", "w") as handle:
        json.dump(stats["notes"], handle)
    (x0, y0), (x1, y1) = top.bounding_box()
    print("reference array", stats["ref"]["bbox"])
    print(f"divider_sc: {x1 - x0:.2f} x {y1 - y0:.2f} um; lower channel {stats['low']} tracks, upper "
          f"{stats['up']}; own spines {stats['own']}; row x {stats['row'][0]:.2f}..{stats['row'][1]:.2f}")


if __name__ == "__main__":
    main()
