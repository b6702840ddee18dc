# Track-and-hold layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing
from drawing import Chain, draw_tracks, label, ntap, place, ptap, pya, rect, stack, tap, um, via

# Copy the schematic's sizes: total width, length, fingers (um)
SIZES = {
    "switch_n": (80.0, 0.13, 4),
    "switch_p": (80.0, 0.13, 4),
    "dummy_n": (40.0, 0.13, 2),
    "dummy_p": (40.0, 0.13, 2),
    "hold": (25.8, 25.8),
}

PITCH = 0.42          # track pitch on Metal2
HOLD_GAP = 3.0        # between the two MIM plates, across the axis
AXIS = 30.0           # the sides are mirror images about x = AXIS

top = drawing.create("th")

# One side is drawn with the axis at x = 0 and placed twice.
half = drawing.layout.create_cell("th_side")
drawing.draw_in(half)


def finger(name):
    """Width of one finger, length and finger count of a device in SIZES."""
    width, length, count = SIZES[name]
    return width / count, length, count


def span(count, length):
    return count * (0.38 + length) + 0.3


# Draw the hold capacitor
def hold_capacitor(y):
    """MIM left of the axis with its bottom plate tabbed down to the VSS rail; returns its box."""
    width, height = SIZES["hold"]
    x = -HOLD_GAP / 2 - width
    place("cmim", {"w": um(width), "l": um(height)}, x, y)

    # Tab the bottom plate down to the rail
    middle = x + width / 2
    rect("Metal5", middle - 2.0, 0.1, middle + 2.0, y - 0.3)
    for offset in (-1.2, 0.0, 1.2):
        stack(middle + offset, 0.39, "Metal1", "Metal5")
    return x, y, x + width, y + height


# Draw the switches of one side
def switches(cap):
    """Transmission gate and its dummies above the capacitor; returns the port points."""
    w_n, l_n, n_n = finger("switch_n")
    w_dn, l_dn, n_dn = finger("dummy_n")
    w_p, l_p, n_p = finger("switch_p")
    w_dp, l_dp, n_dp = finger("dummy_p")
    if len({w_n, w_dn, w_p, w_dp}) != 1 or n_n % 2 or n_p % 2:
        raise SystemExit("th.py: the chains share one finger width and end main switches on H")
    cap_left, _, _, cap_top = cap

    # Tracks below the chains, H nearest the capacitor
    # A grounded track between H and VIN takes a fifth of their coupling away.
    via_y = cap_top + 2.0
    shield_y = via_y + PITCH
    strip_tracks = {"H": via_y, "VIN": via_y + 2 * PITCH}
    y = via_y + 2 * PITCH + 0.8
    gate_y = y + w_n + 0.8
    gate_tracks = {"TRK": gate_y, "TRKN": gate_y + PITCH}
    supply_y = gate_y + 3 * PITCH

    # Each dummy shares the main switch's end strip on H and faces the same way.
    def strips(count, dummies):
        return ["H", "VIN"] * (count // 2) + ["H"] * (dummies + 1)

    # Place the PMOS chain and its well toward the axis
    p_right = -5.0
    p_left = p_right - span(n_p + n_dp, l_p)
    pmos = Chain("pmos", w_p, [l_p] * (n_p + n_dp), p_left, y, strips(n_p, n_dp),
                 ["TRKN"] * n_p + ["TRK"] * n_dp, True)
    well = ntap(-3.5, y + 1.0, 1.0, 3.0)
    well_left = p_left - 0.6
    rect("NWell", well_left, y - 0.4, 0.1, y + w_p + 0.4)
    rect("Metal1", well[0], (well[1] + well[3]) / 2, well[2], supply_y)
    via("Metal1", "Metal2", (well[0] + well[2]) / 2, supply_y)
    tap("VDDA", (well[0] + well[2]) / 2, supply_y)
    tap("VDDA", 0.0, supply_y)

    # Place the NMOS chain outside the well
    n_right = well_left - 1.5
    n_left = n_right - span(n_n + n_dn, l_n)
    nmos = Chain("nmos", w_n, [l_n] * (n_n + n_dn), n_left, y, strips(n_n, n_dn),
                 ["TRK"] * n_n + ["TRKN"] * n_dn, True)
    for chain in (pmos, nmos):
        chain.strips_to(strip_tracks)
        chain.gates_to(gate_tracks)

    # Run the clocks to the axis, where they join the other side's
    for net, track_y in gate_tracks.items():
        tap(net, 0.0, track_y)

    # Tie the substrate beside the NMOS chain
    ties = ptap(n_left - 1.78, y, 0.78, w_n)
    column_x = cap_left - 1.9
    bar_y = y + w_n / 2
    rect("Metal1", column_x - 0.3, bar_y - 0.25, ties[2], bar_y + 0.25)
    stack(column_x, bar_y, "Metal1", "Metal3")

    # Ground the shield from the column
    via("Metal2", "Metal3", column_x, shield_y)
    tap("VSS", column_x, shield_y)
    tap("VSS", p_right, shield_y)

    # Take the hold node down to the top plate
    hold_x = (n_right + well_left) / 2
    rect("TopMetal1", hold_x - 1.0, cap_top - 2.0, hold_x + 1.0, via_y + 0.82)
    place("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                        "vt1_columns": 1, "vt1_rows": 1}, hold_x, via_y)
    stack(hold_x, via_y, "Metal2", "Metal5")
    tap("H", hold_x, via_y)

    # Bring the input out at the outer edge
    tap("VIN", cap_left + 0.5, strip_tracks["VIN"])
    return {"VIN": (cap_left + 0.5, strip_tracks["VIN"]), "H": (hold_x, via_y), "TRK": (0.0, gate_tracks["TRK"]),
            "TRKN": (0.0, gate_tracks["TRKN"]), "VDDA": (0.0, supply_y), "column": column_x, "top": supply_y + 0.5}


# Draw one side
def side():
    width, height = SIZES["hold"]
    cap_left = -HOLD_GAP / 2 - width

    # Lay the VSS rail along the bottom
    rail = ptap(cap_left - 0.6, 0.0, width + 0.6 - 0.5, 0.78)
    cap = hold_capacitor(3.0)
    points = switches(cap)
    column_x = points["column"]
    rect("Metal1", column_x - 0.3, rail[1], 0.1, rail[3])
    stack(column_x, 0.39, "Metal1", "Metal3")
    rect("Metal3", column_x - 0.3, 0.0, column_x + 0.3, points["top"])
    draw_tracks()
    return points


# Mirror the side about the axis
def th_layout():
    points = side()
    top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(AXIS, 0.0)))
    top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(AXIS, 0.0))))
    top.flatten(1, True)

    # Label the ports
    for net, pair in (("VIN", ("VINP", "VINN")), ("H", ("HP", "HN"))):
        x, y = points[net]
        label("Metal2", pair[0], AXIS + x, y)
        label("Metal2", pair[1], AXIS - x, y)
    for net in ("TRK", "TRKN", "VDDA"):
        x, y = points[net]
        label("Metal2", net, AXIS + x, y)
    label("Metal1", "VSS", AXIS, 0.39)


drawing.run(th_layout)
