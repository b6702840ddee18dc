# Comparator slice layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing
from drawing import KIT, WIRES, draw_tracks, grid, label, layout, place, pya, rect, stack, tap, track, um, via

# Copy the schematic's sizes: total width, length, fingers (um)
SIZES = {
    "input_switch_n": (1.0, 0.13, 1),
    "input_switch_p": (2.0, 0.13, 1),
    "zero_switch_n": (1.0, 0.13, 1),
    "zero_switch_p": (2.0, 0.13, 1),
    "pair": (12.0, 0.2, 2),
    "neutralizer": (6.0, 0.2, 1),
    "tail": (8.0, 0.5, 2),
    "load": (1.0, 14.0),
    "storage": (6.0, 6.0),
    "far_switch": (4.0, 0.13, 2),
    "equalizer": (3.0, 0.13, 1),
    "latch_pair": (4.0, 0.5, 2),
    "latch_tail": (2.0, 1.0, 2),
    "regen_n": (4.0, 0.25, 1),
    "regen_p": (2.0, 0.25, 1),
    "precharge": (1.0, 0.13, 1),
}

PITCH = 0.42          # track pitch on Metal2
CENTER = 11.0         # axis of the mirrored blocks
LEFT_VSS = 0.4        # Metal3 supply columns at the left edge
LEFT_VDDA = 1.3
LABEL_X = 2.2         # where clock and bias tracks are labelled

top = drawing.create("comparator")


def finger(name):
    """Width of one finger, length and finger count of a device in SIZES."""
    width, length, count = SIZES[name]
    return width / count, length, count


def riser(net, x, ys, ends=()):
    """Metal3 line through the given track heights, with a via to each."""
    x = grid(x)
    rect("Metal3", x - 0.1, min(ys + list(ends)) - 0.145, x + 0.1, max(ys + list(ends)) + 0.145)
    for y in map(grid, ys):
        via("Metal2", "Metal3", x, y)
        tap(net, x, y)


def column_tap(net, x, y):
    via("Metal2", "Metal3", x, y)
    tap(net, x, y)


# Via1 cuts already placed on each track
CUTS = {}


def drop(x, y_from, y_track, net):
    """Metal1 from a strip or gate pad to a Metal2 track, and the via."""
    x, y_track = grid(x), grid(y_track)
    rect("Metal1", x - 0.08, y_from, x + 0.08, y_track)
    tap(net, x, y_track)

    # Share a cut that a drop from the other side left within a cut's width,
    # because two overlapping cuts make one of illegal size.
    near = [other for other in CUTS.get(y_track, []) if abs(other - x) < 0.45]
    if near:
        rect("Metal1", min(x, near[0]) - 0.08, y_track - 0.08, max(x, near[0]) + 0.08, y_track + 0.08)
        return
    via("Metal1", "Metal2", x, y_track)
    CUTS.setdefault(y_track, []).append(x)


class Chain(drawing.Chain):
    """Chain whose drops share a cut where two meet."""

    def join(self, x, y_from, y_track, net):
        drop(x, y_from, y_track, net)


def dummy(kind, width, length, x, y, gates_up):
    """A finger with gate, source and drain joined by a bar on the strip side; returns the bar's centre."""
    chain = Chain(kind, width, [length], x, y, ["", ""], [""], not gates_up)
    (left, _), (right, _) = chain.strips
    gate_x, _, _ = chain.gates[0]
    edge = chain.top if not gates_up else chain.y
    sign = 1 if not gates_up else -1
    for strip_x in (left, right):
        rect("Metal1", strip_x - 0.08, edge, strip_x + 0.08, edge + sign * 0.46)
    rect("Metal1", left - 0.08, edge + sign * 0.2, right + 0.08, edge + sign * 0.46)
    return gate_x, edge + sign * 0.33


def ptap(x, y, width, height):
    """Substrate tie of the kit; returns its Metal1 box."""
    place("ptap1", {"w": um(width), "l": um(height)}, x, y)
    return x + 0.21, y + 0.14, x + width - 0.21, y + height - 0.14


def ntap(x, y, width, height):
    place("ntap1", {"w": um(width), "l": um(height)}, x, y)
    return x + 0.08, y + 0.03, x + width - 0.08, y + height - 0.03


# Copy a kit standard cell
def standard_cell(name):
    """The cell, its width, and the centre of each labelled Metal1 pin."""
    library = pya.Layout()
    library.read(os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    if not library.has_cell(name):
        raise SystemExit(f"comparator.py: the standard cells have no {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    boxes = [shape.dbox for shape in cell.shapes(layout.layer(8, 2)).each() if shape.is_box()]
    pins = {}
    for shape in cell.shapes(layout.layer(8, 25)).each(pya.Shapes.STexts):
        where = pya.DPoint(shape.dtext.x, shape.dtext.y)
        pins[shape.dtext.string] = next(box.center() for box in boxes if box.contains(where))
    width = next(cell.shapes(layout.layer(189, 4)).each()).dbbox().width()
    return cell, width, pins


def capture(y):
    """Gate, inverter and hold gate each side, mirrored with LN's side left, and T's driver at the right end; returns the inverter inputs, their height and the row's left edge."""
    inverter, inverter_width, inverter_pins = standard_cell("sg13g2_inv_1")
    nor, nor_width, nor_pins = standard_cell("sg13g2_nor2_1")
    x0 = CENTER - 2 * nor_width - inverter_width
    placed = [(nor, nor_width, 0.0), (inverter, inverter_width, nor_width), (nor, nor_width, nor_width + inverter_width)]
    for cell, width, offset in placed:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0 + offset, y)))
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(2 * CENTER - x0 - offset, y))))

    # Mirror the pin points
    def pair(x):
        return grid(x0 + x), grid(2 * CENTER - x0 - x)

    gate_a, gate_b, gate_y = (pair(nor_pins[name].x) for name in ("A", "B", "Y"))
    inverter_in, inverter_out = (pair(nor_width + inverter_pins[name].x) for name in ("A", "Y"))
    hold_a, hold_b, hold_y = (pair(nor_width + inverter_width + nor_pins[name].x) for name in ("A", "B", "Y"))
    pin_y, out_y = grid(y + inverter_pins["A"].y), grid(y + nor_pins["Y"].y)

    # Join each latch node to its inverter and gate on Metal1
    for side in (0, 1):
        rect("Metal1", gate_b[side], pin_y - 0.165, inverter_in[side], pin_y + 0.165)

    # Feed each gate to its hold gate over the inverter
    for side in (0, 1):
        via("Metal1", "Metal2", gate_y[side], out_y)
        via("Metal1", "Metal2", hold_a[side], pin_y)
        track(out_y, gate_y[side], hold_a[side])
        rect("Metal2", hold_a[side] - 0.1, pin_y, hold_a[side] + 0.1, out_y)

    # Cross the inverter outputs below the pins
    # Each runs low from its inverter and high into the far gate, so that both latch nodes
    # have the same Metal2 beside them. LPB changes height over LNB on Metal3 at the axis.
    low, high, jog = grid(y + 0.76), grid(y + 1.22), 0.5
    for side in (0, 1):
        place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}, 0, 0,
              pya.DTrans(1, False, inverter_out[side], low))
        via("Metal1", "Metal2", gate_a[side], pin_y)
        rect("Metal2", gate_a[side] - 0.1, high, gate_a[side] + 0.1, pin_y)
    track(low, inverter_out[0], CENTER - jog)
    rect("Metal2", CENTER - jog - 0.1, low, CENTER - jog + 0.1, high)
    track(high, CENTER - jog, gate_a[1])
    track(low, CENTER + jog, inverter_out[1])
    via("Metal2", "Metal3", CENTER + jog, low)
    rect("Metal3", CENTER + jog - 0.1, low, CENTER + jog + 0.1, high)
    track(high, CENTER - jog - 0.55, CENTER + jog, "Metal3")
    via("Metal2", "Metal3", CENTER - jog - 0.55, high)
    track(high, gate_a[0], CENTER - jog - 0.55)

    # Route HOLDN on Metal2
    via("Metal1", "Metal2", hold_y[0], out_y)
    via("Metal1", "Metal2", hold_b[1], pin_y)
    bend = CENTER
    track(out_y, hold_y[0], bend)
    rect("Metal2", bend - 0.1, pin_y - 0.1, bend + 0.1, out_y + 0.1)
    track(pin_y, bend, hold_b[1])

    # Route HOLD on Metal3
    # The pad under HOLD's lower via points away from HOLDN and clears LPB below.
    stack(hold_y[1], out_y, "Metal1", "Metal3")
    stack(hold_b[0], pin_y, "Metal1", "Metal3", pad=(-0.375, -0.145, 0.145, 0.145))
    track(out_y, hold_y[1], hold_b[0], "Metal3")
    rect("Metal3", hold_b[0] - 0.1, pin_y, hold_b[0] + 0.1, out_y)

    # Place T's driver at the right end
    driver_x = 2 * CENTER - x0
    top.insert(pya.DCellInstArray(inverter.cell_index(), pya.DTrans(driver_x, y)))
    driver_in, driver_out = (grid(driver_x + inverter_pins[name].x) for name in ("A", "Y"))

    # Take HOLDN to the driver below the row
    # It drops from the bend on Metal4 and runs under the supply rail, so that it
    # passes over no wire or gate of LN or LP. The run and its rise are repeated
    # as a stub at the mirror point, because Magic couples them to LP from microns
    # away and LN must see the same wire.
    under, drop_y = grid(y - 0.4), grid((high + out_y) / 2)
    stack(bend, drop_y, "Metal2", "Metal4")
    rect("Metal2", bend - 0.145, pin_y - 0.1, bend + 0.145, drop_y + 0.1)
    rect("Metal4", bend - 0.1, under, bend + 0.1, drop_y)
    track(under, 2 * CENTER - driver_in, driver_in, "Metal4")
    for x in (driver_in, 2 * CENTER - driver_in):
        rect("Metal4", x - 0.1, under, x + 0.1, pin_y)
    stack(driver_in, pin_y, "Metal1", "Metal4", pad=(-0.26, -0.145, 0.26, 0.145))

    # Bring T up to Metal3
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}, 0, 0,
          pya.DTrans(1, False, driver_out, out_y))
    for metal in ("Metal2", "Metal3"):
        rect(metal, driver_out - 0.1, out_y - 0.4, driver_out + 0.1, out_y + 0.4)
    label("Metal3", "T", driver_out, out_y)
    return inverter_in, pin_y, x0


# Draw the latch
def latch():
    (ln_x, lp_x), pin_y, row_left = capture(0.0)
    label("Metal1", "VDDD", CENTER, 3.78)
    rect("Metal1", LEFT_VSS - 0.3, -0.22, row_left + 0.3, 0.22)
    stack(LEFT_VSS, 0.0, "Metal1", "Metal3")

    # Place the PMOS pairs
    w_pre, l_pre, _ = finger("precharge")
    w_reg, l_reg, _ = finger("regen_p")
    gap_p = 0.75
    span_reg = 2 * (0.38 + l_reg) + 0.3
    y_p = 6.3
    # The precharge pairs' VDDD strips lie under the LN and LP lines, so those pass over nothing that moves.
    regen_p = Chain("pmos", w_reg, [l_reg, l_reg], CENTER - span_reg / 2, y_p, ["LN", "VDDD", "LP"], ["LP", "LN"], True)
    middle = 0.53 + l_pre
    pre_left = Chain("pmos", w_pre, [l_pre, l_pre], ln_x - middle, y_p, ["DN", "VDDD", "LN"], ["LE", "LE"], True)
    pre_right = Chain("pmos", w_pre, [l_pre, l_pre], lp_x - middle, y_p, ["LP", "VDDD", "DP"], ["LE", "LE"], True)
    if pre_left.right + gap_p > regen_p.left:
        raise SystemExit("comparator.py: the PMOS pairs overlap; move the capture gates apart")
    pmos = (pre_left, regen_p, pre_right)
    rect("NWell", pre_left.left - 0.6, 3.5, pre_right.right + 0.6, y_p + max(w_pre, w_reg) + 0.31)
    for chain in pmos:
        for x, net in chain.strips:
            if net == "VDDD":
                rect("Metal1", x - 0.08, 3.7, x + 0.08, y_p)
    below = {"DN": 4.6, "DP": 4.6, "LN": 5.02, "LP": 5.02}
    for chain in pmos:
        chain.strips_to(below)

    # Grounded tracks lie between the latch nodes, LE and the inputs, so that each node of
    # a pair sees the same moving neighbours and LN and LP do not load each other.
    level = y_p + max(w_pre, w_reg) + 0.8
    gates = {"LE": level, "LP": level + 2 * PITCH, "LN": level + 4 * PITCH, "XP": level + 6 * PITCH, "XN": level + 6 * PITCH}
    shields = [level + PITCH, level + 3 * PITCH, level + 5 * PITCH]
    for chain in pmos:
        chain.gates_to(gates)

    # Place row 1, gates down
    w_in, l_in, _ = finger("latch_pair")
    w_rn, l_rn, _ = finger("regen_n")
    w_tl, l_tl, _ = finger("latch_tail")
    y1 = gates["XP"] + 0.9
    pair_span = 2 * (0.38 + l_in) + 0.3
    dummy_span = 0.68 + l_in
    gap = 0.5
    pair1 = Chain("nmos", w_in, [l_in, l_in], CENTER - pair_span / 2, y1, ["DN", "FOOT", "DP"], ["XP", "XN"], False)
    regen_left = Chain("nmos", w_rn, [l_rn], pair1.left - gap - (0.68 + l_rn), y1, ["LN", "DN"], ["LP"], False)
    regen_right = Chain("nmos", w_rn, [l_rn], pair1.right + gap, y1, ["DP", "LP"], ["LN"], False)
    bars = [dummy("nmos", w_in, l_in, regen_left.left - gap - dummy_span, y1, False),
            dummy("nmos", w_in, l_in, regen_right.right + gap, y1, False)]
    row1 = (pair1, regen_left, regen_right)
    for chain in row1:
        chain.gates_to(gates)

    # Join the middle band
    level = y1 + max(w_in, w_rn) + 0.6
    lower = {"LN": level, "LP": level, "DN": level + PITCH, "DP": level + PITCH, "FOOT": level + 2 * PITCH}
    upper = {"FOOT": lower["FOOT"], "DN": level + 4 * PITCH, "DP": level + 5 * PITCH}
    shields += [level + 3 * PITCH, level + 6 * PITCH]
    for chain in row1:
        chain.strips_to(lower)

    # Place row 2, mirrored
    y2 = shields[-1] + 0.62
    pair2 = Chain("nmos", w_in, [l_in, l_in], CENTER - pair_span / 2, y2, ["DP", "FOOT", "DN"], ["XN", "XP"], True)
    tail_gap = 0.9
    tail_left = Chain("nmos", w_tl, [l_tl], pair2.left - tail_gap - (0.68 + l_tl), y2, ["VSS", "FOOT"], ["LE"], True)
    tail_right = Chain("nmos", w_tl, [l_tl], pair2.right + tail_gap, y2, ["FOOT", "VSS"], ["LE"], True)
    bars += [dummy("nmos", w_in, l_in, tail_left.left - gap - dummy_span, y2, True),
             dummy("nmos", w_in, l_in, tail_right.right + gap, y2, True)]
    row2 = (pair2, tail_left, tail_right)
    top2 = y2 + max(w_in, w_tl)
    above = {"XN": top2 + 0.8, "XP": top2 + 0.8 + PITCH, "LE": top2 + 0.8 + 3 * PITCH}
    shields.append(top2 + 0.8 + 2 * PITCH)
    for chain in row2:
        chain.strips_to(upper)
        chain.gates_to(above)

    # Tie dummies and tails down
    for chain, (bar_x, bar_y) in ((tail_left, bars[2]), (tail_right, bars[3])):
        vss_x = [x for x, net in chain.strips if net == "VSS"][0]
        rect("Metal1", vss_x - 0.08, bar_y - 0.13, vss_x + 0.08, y2)
        rect("Metal1", min(vss_x, bar_x) - 0.08, bar_y - 0.13, max(vss_x, bar_x) + 0.08, bar_y + 0.13)
    tie_left = min(bars[0][0], bars[2][0]) - 1.6
    tie_right = max(bars[1][0], bars[3][0]) + 1.6
    for x, (bar_x, bar_y) in ((tie_left, bars[0]), (tie_right, bars[1]), (tie_left, bars[2]), (tie_right, bars[3])):
        rect("Metal1", min(x, bar_x) - 0.08, bar_y - 0.13, max(x, bar_x) + 0.08, bar_y + 0.13)
    for x in (tie_left, tie_right):
        ptap(x - 0.39, y1 - 0.3, 0.78, top2 - y1 + 0.6)
        via("Metal1", "Metal2", x, y1 + w_in / 2)
        tap("VSS", x, y1 + w_in / 2)
    column_tap("VSS", LEFT_VSS, y1 + w_in / 2)
    for y in shields:
        column_tap("VSS", LEFT_VSS, y)
        tap("VSS", tie_right, y)

    # Join each side's nodes
    # Lay the pads at the inverter inputs flat, so that the crossing tracks pass below them.
    riser("LN", ln_x, [below["LN"], gates["LN"], lower["LN"]], [pin_y])
    stack(ln_x, pin_y, "Metal1", "Metal3", pad=(-0.26, -0.145, 0.26, 0.145))
    riser("LP", lp_x, [below["LP"], gates["LP"], lower["LP"]], [pin_y])
    stack(lp_x, pin_y, "Metal1", "Metal3", pad=(-0.26, -0.145, 0.26, 0.145))
    riser("DN", CENTER - 4.3, [below["DN"], lower["DN"], upper["DN"]])
    riser("DP", CENTER + 4.3, [below["DP"], lower["DP"], upper["DP"]])

    # LE rises on both sides, so that each latch node has the same LE line beside it.
    for x in (CENTER - 6.2, CENTER + 6.2):
        riser("LE", x, [gates["LE"], above["LE"]])
    tap("LE", LABEL_X, gates["LE"])
    label("Metal2", "LE", LABEL_X, gates["LE"])
    return {"xp": [gates["XP"], above["XP"]], "xn": [gates["XN"], above["XN"]], "top": above["LE"] + 0.5}


# Draw the far-end switches
def far_switches(y0, xp_x, xn_x):
    width, length, count = finger("far_switch")
    span = 2 * count * (0.38 + length) + 0.3
    y = y0 + 1.0
    if count % 2:
        raise SystemExit("comparator.py: the far-end switches need an even finger count")
    strips = ["VB"] + ["XP", "VB"] * (count // 2) + ["XN", "VB"] * (count // 2)
    chain = Chain("pmos", width, [length] * 2 * count, CENTER - span / 2, y, strips, ["ZRXN"] * 2 * count, False)
    rows = {"ZRXN": y - 0.8, "XP": y + width + 0.5, "XN": y + width + 0.5, "VB": y + width + 0.92}
    chain.strips_to(rows)
    chain.gates_to(rows)
    for net in ("ZRXN", "VB"):
        tap(net, LABEL_X, rows[net])
        label("Metal2", net, LABEL_X, rows[net])
    well = ntap(chain.left - 2.0, y + 0.5, 1.0, 1.0)
    rect("NWell", well[0] - 1.4, min(y - 0.31, well[1] - 1.35), chain.right + 0.31, max(y + width + 0.31, well[3] + 1.35))
    rect("Metal1", LEFT_VDDA - 0.3, well[1], well[2], well[1] + 0.5)
    stack(LEFT_VDDA, well[1] + 0.25, "Metal1", "Metal3")
    return {"xp": rows["XP"], "xn": rows["XN"], "top": rows["VB"] + 0.4}


# Draw the series capacitors
def storage(y0, xp_x, xn_x):
    width, height = SIZES["storage"]
    gap = 2.0
    y = y0 + 1.7
    place("cmim", {"w": um(width), "l": um(height)}, 0, 0, pya.DTrans(CENTER - gap / 2 - width, y))
    place("cmim", {"w": um(width), "l": um(height)}, 0, 0, pya.DTrans(pya.DTrans.M90, pya.DVector(CENTER + gap / 2 + width, y)))
    tops = {}
    for side, far_x in ((-1, xp_x), (1, xn_x)):
        # Tab the bottom plate
        rect("Metal5", far_x - 0.31, y - 1.6, far_x + 0.31, y - 0.5)
        stack(far_x, y - 1.3, "Metal3", "Metal5")

        # Take the top plate up
        plate_x = CENTER + side * (gap / 2 + width / 2)
        via_y = y + height + 1.5
        rect("TopMetal1", plate_x - 1.0, y + height - 2.0, plate_x + 1.0, via_y + 0.82)
        place("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                            "vt1_columns": 1, "vt1_rows": 1}, plate_x, via_y)
        stack(plate_x, via_y, "Metal3", "Metal5")
        tops[side] = (plate_x, via_y)
    return {"bottom": y - 1.3, "outp": tops[-1], "outn": tops[1], "top": y + height + 2.5}


def equal_drops(chain, below):
    """Run every output drop down to the edge of the lower output track's via.

    Magic books a net's Metal1 area and edge as the junction of one device terminal.
    Drops of one length, each with its via pad inside, give both outputs the same figures.
    """
    end = min(below["OUTP"], below["OUTN"]) - 0.105
    for x, net in chain.strips:
        if net in ("OUTP", "OUTN"):
            rect("Metal1", x - 0.08, end, x + 0.08, below[net])


# Draw the preamplifier
def preamp(y0):
    w_tail, l_tail, n_tail = finger("tail")
    w_pair, l_pair, n_pair = finger("pair")
    w_neu, l_neu, _ = finger("neutralizer")
    w_eq, l_eq, _ = finger("equalizer")
    if (n_tail, n_pair) != (2, 2) or w_neu != w_pair or l_neu != l_pair:
        raise SystemExit("comparator.py: the pair row is drawn for two-finger pairs and tails and neutralizers of a pair finger's size")

    # Tie the substrate
    ties = ptap(CENTER - 5.0, y0, 10.0, 0.78)
    rect("Metal1", LEFT_VSS - 0.3, ties[1], ties[0] + 0.2, ties[1] + 0.5)
    stack(LEFT_VSS, ties[1] + 0.25, "Metal1", "Metal3")
    vbn_y = y0 + 1.35
    tap("VBN", LABEL_X, vbn_y)
    label("Metal2", "VBN", LABEL_X, vbn_y)

    # Place the tails
    y_t = vbn_y + 0.8
    span = 4 * (0.38 + l_tail) + 0.3
    tails = Chain("nmos", w_tail, [l_tail] * 4, CENTER - span / 2, y_t, ["SA", "VSS", "SB", "VSS", "SA"], ["VBN"] * 4, False)
    tails.gates_to({"VBN": vbn_y})
    level = y_t + w_tail + 0.45
    below = {"VSS": level, "SB": level + PITCH, "SA": level + 2 * PITCH, "OUTP": level + 4 * PITCH, "OUTN": level + 5 * PITCH}
    tails.strips_to(below)
    column_tap("VSS", LEFT_VSS, below["VSS"])

    # Grounded tracks either side of the outputs keep the sources' swing off OUTP and
    # give both outputs the same neighbours.
    shields = [level + 3 * PITCH, level + 6 * PITCH]
    for y in shields:
        column_tap("VSS", LEFT_VSS, y)

    # Interdigitate pairs A and B
    # Each output's two neutralizers sit between its own drain strips, so that OUTP
    # and OUTN get four inner strips each and the same diffusion.
    y_p = shields[1] + 0.6
    span = 12 * (0.38 + l_pair) + 0.3
    strips = ["SB", "OUTP", "OUTP", "SA", "OUTN", "OUTN", "SB", "OUTN", "OUTN", "SA", "OUTP", "OUTP", "SB"]
    gates = ["GD", "GA", "GB", "GA", "GB", "GC", "GC", "GD", "GA", "GB", "GC", "GD"]
    pairs = Chain("nmos", w_pair, [l_pair] * 12, CENTER - span / 2, y_p, strips, gates, True)
    dummy_span = 0.68 + l_pair
    bars = [dummy("nmos", w_pair, l_pair, pairs.left - 0.4 - dummy_span, y_p, True),
            dummy("nmos", w_pair, l_pair, pairs.right + 0.4, y_p, True)]
    for bar_x, bar_y in bars:
        drop(bar_x, bar_y, below["VSS"], "VSS")
    for y in shields:
        tap("VSS", bars[1][0], y)
    level = y_p + w_pair + 0.8
    above = {net: level + k * PITCH for k, net in enumerate(["GA", "GB", "GC", "GD", "EQN"])}
    pairs.strips_to(below)
    pairs.gates_to(above)
    equal_drops(pairs, below)

    # Place the equalizer well
    eq_right = pairs.left - 0.4 - dummy_span - 1.3
    equalizer = Chain("pmos", w_eq, [l_eq], eq_right - (0.68 + l_eq), y_p, ["OUTP", "OUTN"], ["EQN"], True)
    equalizer.strips_to(below)
    equal_drops(equalizer, below)
    equalizer.gates_to(above)
    # The deck grows a buried layer from the well shrunk by 1 um, so the well clears the tie's own by that much.
    well = ntap(equalizer.left - 1.6, y_p + 1.0, 1.0, 1.0)
    rect("NWell", well[0] - 1.4, y_p - 0.35, equalizer.right + 0.31, max(y_p + w_eq + 0.31, well[3] + 1.35))
    rect("Metal1", LEFT_VDDA - 0.3, well[1], well[2], well[1] + 0.5)
    stack(LEFT_VDDA, well[1] + 0.25, "Metal1", "Metal3")
    tap("EQN", LABEL_X, above["EQN"])
    label("Metal2", "EQN", LABEL_X, above["EQN"])
    return {"below": below, "above": above, "top": above["EQN"] + 0.3, "right": bars[1][0] + 0.6}


# Draw the input switches
def switches(y0):
    w_n, l_n, _ = finger("input_switch_n")
    w_zn, l_zn, _ = finger("zero_switch_n")
    w_p, l_p, _ = finger("input_switch_p")
    w_zp, l_zp, _ = finger("zero_switch_p")
    if w_n != w_zn or w_p != w_zp or l_n != l_p or l_zn != l_zp:
        raise SystemExit("comparator.py: the switch rows share diffusions and align their strips")
    lengths = [l_n, l_zn, l_zn, l_n]
    span = sum(0.38 + length for length in lengths) + 0.3
    halves = [(["HP", "GA", "VCM", "GB", "RA"], CENTER - span - 0.63), (["RB", "GC", "VCM", "GD", "HN"], CENTER + 0.63)]

    # Place both rows
    y_n = y0 + 1.5
    tracks = {"AMP": y_n - 0.8, "ZRO": y_n - 0.8 - PITCH}
    nmos = [Chain("nmos", w_n, lengths, x, y_n, nets, ["AMP", "ZRO", "ZRO", "AMP"], False) for nets, x in halves]
    y_p = y_n + w_n + 1.6
    tracks.update({"AMPN": y_p + w_p + 0.8, "ZRON": y_p + w_p + 0.8 + PITCH})
    pmos = [Chain("pmos", w_p, lengths, x, y_p, nets, ["AMPN", "ZRON", "ZRON", "AMPN"], True) for nets, x in halves]
    for chain in nmos + pmos:
        chain.gates_to(tracks)
    for net in ("AMP", "ZRO", "AMPN", "ZRON"):
        tap(net, LABEL_X, tracks[net])
        label("Metal2", net, LABEL_X, tracks[net])

    # Join NMOS and PMOS strips
    band = y_n + w_n + 0.8
    points = {}
    for chain in nmos:
        for x, net in chain.strips:
            rect("Metal1", x - 0.08, y_n + w_n, x + 0.08, y_p)
            stack(x, band, "Metal1", "Metal3")
            points.setdefault(net, []).append(x)

    # Tie the NMOS row
    ties = ptap(CENTER - span - 2.6, y_n - 0.14, 1.2, 0.78)
    rect("Metal1", LEFT_VSS - 0.3, ties[1], ties[2], ties[1] + 0.5)
    stack(LEFT_VSS, ties[1] + 0.25, "Metal1", "Metal3")

    # Tie the VDDA well
    tie_y = tracks["ZRON"] + 0.5
    well = ntap(CENTER - span - 0.8, tie_y, 2 * span + 1.6, 1.0)
    rect("NWell", CENTER - span - 1.1, y_p - 0.31, CENTER + span + 1.1, tie_y + 1.24)
    rect("Metal1", LEFT_VDDA - 0.3, well[1], well[2], well[1] + 0.5)
    stack(LEFT_VDDA, well[1] + 0.25, "Metal1", "Metal3")
    top_y = tie_y + 2.0
    return {"points": points, "band": band, "tie": well, "top": top_y}


# Draw the loads
def loads(x, tie, y_out):
    width, length = SIZES["load"]
    pitch = width + 1.0
    y = (tie[1] + tie[3]) / 2 - length - 0.28

    # Flank the loads with dummy strips
    # A dummy has both ends on VDDA, the lower one through a Metal3 strap over its body.
    for k, net in enumerate(["", "OUTN", "OUTP", ""]):
        middle = x + k * pitch + width / 2
        place("rppd", {"w": um(width), "l": um(length), "b": "0"}, x + k * pitch, y)
        stack(middle, y - 0.28, "Metal1", "Metal3")
        if net:
            riser(net, middle, [y_out[net]], [y - 0.28])
        else:
            stack(middle, y + length + 0.28, "Metal1", "Metal3")
            rect("Metal3", middle - 0.1, y - 0.28, middle + 0.1, y + length + 0.28)
    rect("Metal1", tie[2] - 0.5, y + length + 0.13, x + 3 * pitch + width - 0.02, y + length + 0.43)


# Assemble the slice
def slice_layout():
    xp_x, xn_x = CENTER - 1.25, CENTER + 1.25
    bottom = latch()
    far = far_switches(bottom["top"], xp_x, xn_x)
    caps = storage(far["top"], xp_x, xn_x)
    pre = preamp(caps["top"])
    sw = switches(pre["top"])
    loads(pre["right"] + 1.0, sw["tie"], pre["below"])

    # Join the capacitor ends
    riser("XP", xp_x, bottom["xp"] + [far["xp"]], [caps["bottom"]])
    riser("XN", xn_x, bottom["xn"] + [far["xn"]], [caps["bottom"]])
    riser("OUTP", caps["outp"][0], [pre["below"]["OUTP"]], [caps["outp"][1]])
    riser("OUTN", caps["outn"][0], [pre["below"]["OUTN"]], [caps["outn"][1]])

    # Run the switch strips out
    for net, xs in sw["points"].items():
        for x in xs:
            if net in pre["above"]:
                riser(net, x, [pre["above"][net]], [sw["band"]])
            elif net == "VCM":
                riser(net, x, [sw["top"] - 0.5], [sw["band"], sw["top"]])
            else:
                riser(net, x, [], [sw["band"], sw["top"]])
        if net not in pre["above"]:
            label("Metal3", net, xs[0], sw["top"])

    # Run both output tracks over one span
    # The stubs past each output's last via give OUTP and OUTN the same length of track.
    outputs = [grid(pre["below"][net]) for net in ("OUTP", "OUTN")]
    ends = [x for net, y in zip(("OUTP", "OUTN"), outputs) for x in WIRES[("Metal2", y)][net]]
    for net, y in zip(("OUTP", "OUTN"), outputs):
        tap(net, min(ends), y)
        tap(net, max(ends), y)

    # Draw the supply columns
    rect("Metal3", LEFT_VSS - 0.3, -0.5, LEFT_VSS + 0.3, sw["top"])
    rect("Metal3", LEFT_VDDA - 0.3, -0.5, LEFT_VDDA + 0.3, sw["top"])
    label("Metal3", "VSS", LEFT_VSS, sw["top"] - 0.2)
    label("Metal3", "VDDA", LEFT_VDDA, sw["top"] - 0.2)
    draw_tracks()


drawing.run(slice_layout)
