# Layout drawing helpers
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [os.path.join(KIT, "libs.tech", "klayout", "python"),
                os.path.join(KIT, "libs.tech", "klayout", "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
}
LABEL_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

PROGRAM = os.path.basename(sys.argv[0])

layout = pya.Layout()
layout.dbu = 0.001
top = None

# Shapes and instances go into this cell, labels always into the top cell.
canvas = None


def create(name):
    """The top cell, which is also drawn into until draw_in names another cell."""
    global top, canvas
    top = canvas = layout.create_cell(name)
    return top


def draw_in(cell):
    global canvas
    canvas = cell


def run(draw):
    """Draw the layout and write it to the file named on the command line."""
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: {PROGRAM} OUT.gds")
    draw()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
    box = top.dbbox()
    print(f"{PROGRAM}: wrote {sys.argv[1]}, {box.width():.2f} x {box.height():.2f} um")


def um(value):
    return f"{round(value, 4):g}u"


def grid(value):
    """The kit's drawing grid is 5 nm."""
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    canvas.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL_LAYERS[layer])).insert(pya.DText(text, x, y))


def place(pcell, params, x, y, transform=None):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"{PROGRAM}: the kit has no PCell {pcell}")
    transform = transform or pya.DTrans(x, y)
    transform.disp = pya.DVector(grid(transform.disp.x), grid(transform.disp.y))
    canvas.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell


def via(bottom, upper, x, y):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}, x, y)


def cut(layer, x, y):
    """One via cut; the metals above and below must enclose it by the kit's rules."""
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y, bottom, upper, pad=(-0.145, -0.26, 0.145, 0.26)):
    """Vias from bottom to upper metal, with pads of legal area on the metals between."""
    via(bottom, upper, x, y)
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        rect(metal, x + pad[0], y + pad[1], x + pad[2], y + pad[3])


def track(y, x1, x2, layer="Metal2"):
    rect(layer, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


# Horizontal tracks are drawn last, across every point that joined them.
WIRES = {}


def tap(net, x, y, layer="Metal2"):
    WIRES.setdefault((layer, grid(y)), {}).setdefault(net, []).append(grid(x))


def draw_tracks():
    for (layer, y), nets in sorted(WIRES.items()):
        spans = []
        for net, xs in nets.items():
            short = max(0.0, 0.5 - (max(xs) - min(xs))) / 2
            spans.append((min(xs) - short, max(xs) + short, net))
        spans.sort()
        for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
            if start - end < 0.6:
                raise SystemExit(f"{PROGRAM}: {first} and {second} meet on {layer} at y = {y:g} um")
        for x1, x2, net in spans:
            track(y, x1, x2, layer)


def drop(x, y_from, y_track, net):
    """Metal1 from a strip or gate pad to a Metal2 track, and the via."""
    x, y_track = grid(x), grid(y_track)
    rect("Metal1", x - 0.08, y_from, x + 0.08, y_track)
    via("Metal1", "Metal2", x, y_track)
    tap(net, x, y_track)


def gate_pad(x, y, length, up):
    """Poly contact beyond the diffusion edge at y; returns the far end of its Metal1."""
    sign = 1 if up else -1
    width = max(length, 0.3)
    x, y = grid(x), grid(y)
    rect("GatPoly", x - length / 2, y, x + length / 2, y + sign * 0.2)
    rect("GatPoly", x - width / 2, y + sign * 0.15, x + width / 2, y + sign * 0.48)
    rect("Cont", x - 0.08, y + sign * 0.25, x + 0.08, y + sign * 0.41)
    rect("Metal1", x - 0.08, y + sign * 0.2, x + 0.08, y + sign * 0.46)
    return y + sign * 0.46


class Chain:
    """Single-finger devices sharing their diffusion strips, left to right."""

    def __init__(self, kind, width, lengths, x, y, strips, gates, gates_up):
        assert len(strips) == len(gates) + 1 == len(lengths) + 1
        x, y = grid(x), grid(y)
        self.y, self.top, self.strips, self.gates = y, y + width, [], []
        self.gates_up = gates_up
        self.left = x
        self.strips.append((x + 0.15, strips[0]))
        for length, gate, strip in zip(lengths, gates, strips[1:]):
            place(kind, {"w": um(width), "l": um(length), "ng": "1"}, x, y)
            gate_x = x + 0.34 + length / 2
            end = gate_pad(gate_x, self.top if gates_up else y, length, gates_up)
            self.gates.append((gate_x, gate, end))
            x += 0.38 + length
            self.strips.append((x + 0.15, strip))
        self.right = x + 0.3

    def join(self, x, y_from, y_track, net):
        drop(x, y_from, y_track, net)

    def strip_end(self):
        """Edge of the diffusion on the side away from the gates."""
        return self.y if self.gates_up else self.top

    def strips_to(self, tracks):
        """Join every strip whose net has a track on the strip side."""
        for x, net in self.strips:
            if net in tracks:
                self.join(x, self.strip_end(), tracks[net], net)

    def gates_to(self, tracks):
        for x, net, end in self.gates:
            if net in tracks:
                self.join(x, end, tracks[net], net)


def tie(pcell, x, y, width, height):
    """Substrate or well tie of the kit; returns its Metal1 box, which the PCell insets by its own rules."""
    cell = place(pcell, {"w": um(width), "l": um(height)}, x, y)
    box = cell.dbbox_per_layer(layout.layer(*LAYERS["Metal1"]))
    return grid(x + box.left), grid(y + box.bottom), grid(x + box.right), grid(y + box.top)


def ptap(x, y, width, height):
    return tie("ptap1", x, y, width, height)


def ntap(x, y, width, height):
    return tie("ntap1", x, y, width, height)
