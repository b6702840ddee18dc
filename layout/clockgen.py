# Clock generator layout
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing
from drawing import KIT, cut, draw_tracks, grid, label, layout, pya, rect, tap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "clockgen.spice")
LIBRARY = os.path.join(KIT, "libs.ref", "sg13g2_stdcell")
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}   # kit cell pin: block port

# The track-and-hold drivers, mirrored about one axis in pairs from the inside out.
# The TRKN path has one stage more, which stands alone at its outer end.
MATCHED = [("xtrk", "xtrkn"), ("xtrk_align1", "xtrk_align2"), ("xtrk_pre", "xtrkn_pre2"), (None, "xtrkn_pre1")]

PITCH = 0.42          # Metal3 track pitch
SPACE = 0.21          # Metal2 space
CLEARANCE = 0.5       # from a row's boundary to the nearest track centre
TOP = 0.6             # from the top row to the top edge, which faces the slices
BAR = 0.5             # width of the supply bars at the ends of the rows
FAR = 50.0            # a stub's reach in the conflict check, past any track

# Some kit cells have one pin above another (nor2's B under Y), so a stub may
# jog sideways from its pin's via by these offsets to pass the other.
JOGS = (0.0, 0.48, -0.48, 0.96, -0.96)

top = drawing.create("clockgen")


def box(x1, y1, x2, y2):
    return pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


# Every cut is drawn bare. A 0.2 um line through it encloses it by 0.005 um at
# its sides, and each line runs 0.145 um past its last cut, the 0.05 um that
# the kit asks for at the ends.
def pad(x, y, stub):
    """Metal2 over a Via1 at x, y: a vertical pad, or a jog along to the stub at x = stub."""
    if stub == x:
        return x - 0.1, y - 0.145, x + 0.1, y + 0.145
    return min(x, stub) - 0.145, y - 0.1, max(x, stub) + 0.145, y + 0.1


def placement(kit, x, y, mirrored):
    if mirrored:
        return pya.DTrans(pya.DTrans.M90, pya.DVector(x + kit.width, y))
    return pya.DTrans(x, y)


# Read the netlist
def read_netlist():
    """Ports and instances (name, cell, nets in order) of the clockgen subcircuit."""
    lines = []
    for line in open(NETLIST):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, instances, inside = None, [], False
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower() == ".subckt" and words[1].lower() == "clockgen":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            instances.append((words[0], words[-1], words[1:-1]))
    if ports is None:
        raise SystemExit(f"clockgen.py: {NETLIST} has no .subckt clockgen")
    return ports, instances


def kit_ports():
    """Port order of every kit cell, output first."""
    ports = {}
    for line in open(os.path.join(LIBRARY, "spice", "sg13g2_stdcell.spice")):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


class KitCell:
    """A kit standard cell copied into the layout, with the Metal1 of each labelled pin."""

    def __init__(self, name, library):
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(library.cell(name))
        self.width = self.cell.dbbox_per_layer(layout.layer(189, 4)).width()
        shapes = pya.Region(self.cell.shapes(layout.layer(8, 2)))
        shapes.merge()
        self.pins, self.anchors = {}, {}
        for text in self.cell.shapes(layout.layer(8, 25)).each(pya.Shapes.STexts):
            point = pya.Point(text.text.x, text.text.y)
            self.pins[text.text.string] = pya.Region([polygon for polygon in shapes.each() if polygon.inside(point)])
            self.anchors[text.text.string] = pya.DPoint(text.dtext.x, text.dtext.y)
        self.metal2 = pya.Region(self.cell.begin_shapes_rec(layout.layer(10, 0)))


def via_point(region, anchor):
    """Via1 centre nearest the anchor whose Metal1 pad, 0.21 by 0.29 um either way, lies on the pin.

    Returns the centre and the pad's half sizes.
    """
    best = None
    for half in ((0.105, 0.145), (0.145, 0.105)):
        inner = region.sized(-round(half[0] / layout.dbu), -round(half[1] / layout.dbu), 2)
        for polygon in inner.each():
            for part in polygon.decompose_trapezoids():
                edge = part.bbox().to_dtype(layout.dbu)
                x = grid(min(max(anchor.x, edge.left), edge.right))
                y = grid(min(max(anchor.y, edge.bottom), edge.top))
                distance = (x - anchor.x) ** 2 + (y - anchor.y) ** 2
                if best is None or distance < best[0] - 1e-9:
                    best = (distance, x, y, half)
    if best is None:
        raise SystemExit("clockgen.py: a pin has no room for a via")
    return best[1:]


class Pin:
    """One signal pin of a placed cell, in its row's coordinates."""

    def __init__(self, name, net, kit, x, mirrored):
        transform = placement(kit, x, 0.0, mirrored)
        region = kit.pins[name].transformed(transform.to_itype(layout.dbu))
        self.net = net
        self.x, self.y, self.half = via_point(region, transform * kit.anchors[name])
        self.stub = self.x
        self.up = self.down = False


# Place the rows
def rows_of(ports, instances, kits, outputs):
    """Top row: the matched drivers and every other phase driver in port order; below it the rest in netlist order."""
    by_name = {name.lower(): (name, cell, nets) for name, cell, nets in instances}
    for pair in MATCHED:
        for name in pair:
            if name is not None and name not in by_name:
                raise SystemExit(f"clockgen.py: the netlist has no {name}")

    # Mirror the TRK half left of the axis
    row = [(by_name[trk], True) for trk, _ in reversed(MATCHED) if trk is not None]
    row += [(by_name[trkn], False) for _, trkn in MATCHED if trkn is not None]
    used = {entry[0][0] for entry in row}
    for port in ports:
        driver = outputs.get(port.lower())
        if driver is not None and driver[0] not in used:
            row.append((driver, False))
            used.add(driver[0])
    width = sum(kits[entry[1]].width for entry, _ in row)

    # Fill the lower rows up to the top row's width
    rows, current, filled = [], [], 0.0
    for instance in instances:
        if instance[0] in used:
            continue
        cell_width = kits[instance[1]].width
        if current and filled + cell_width > width:
            rows.append(current)
            current, filled = [], 0.0
        current.append((instance, False))
        filled += cell_width
    if current:
        rows.append(current)
    return rows[::-1] + [row]


# Route each row's pins to its channel
def stubs(row_pins, obstacles, top_row):
    """Give every pin a Metal2 stub down to the channel (and up to the edge for a phase), jogged clear of other nets."""
    taken = {}
    for pin in row_pins:
        taken.setdefault(pin.net, pya.Region()).insert(box(*pad(pin.x, pin.y, pin.x)))

    def others(net):
        region = obstacles.dup()
        for other, shapes in taken.items():
            if other != net:
                region += shapes
        return region

    for pin in sorted(row_pins, key=lambda pin: (not pin.up, pin.x)):
        if pin.up and not top_row:
            raise SystemExit(f"clockgen.py: {pin.net} is driven below the top row")
        blocked = others(pin.net).sized(round(SPACE / layout.dbu))
        for offset in JOGS:
            x = grid(pin.x + offset)
            shapes = box(*pad(pin.x, pin.y, x))
            if pin.down:
                shapes += box(x - 0.1, -FAR, x + 0.1, pin.y + 0.1)
            if pin.up:
                shapes += box(x - 0.1, pin.y - 0.1, x + 0.1, FAR)
            if (shapes & blocked).is_empty():
                pin.stub = x
                taken[pin.net] += shapes
                break
        else:
            raise SystemExit(f"clockgen.py: no room for a stub from {pin.net} at x = {pin.x:g} um")


# Pack each channel's tracks
def pack(spans):
    """Lines for the spans, left edge first; returns the line of each net and the count."""
    ends, lines = [], {}
    for start, end, net in sorted(spans):
        for line, last in enumerate(ends):
            if start - last >= 0.6:
                ends[line] = end
                break
        else:
            line = len(ends)
            ends.append(end)
        lines[net] = line
    return lines, len(ends)


def span(xs):
    short = max(0.0, 0.5 - (max(xs) - min(xs))) / 2
    return min(xs) - short, max(xs) + short


# Draw the clock generator
def clockgen_layout():
    ports, instances = read_netlist()
    print(f"clockgen.py: {len(instances)} instances in {os.path.relpath(NETLIST, ROOT)}")
    order = kit_ports()
    library = pya.Layout()
    library.read(os.path.join(LIBRARY, "gds", "sg13g2_stdcell.gds"))

    # Name every net as the ports do
    names = {port.lower(): port for port in ports}
    kits, pins_of = {}, {}
    for name, cell, nets in instances:
        if cell not in order or not library.has_cell(cell):
            raise SystemExit(f"clockgen.py: {name} is a {cell}, which is no kit standard cell")
        if len(nets) != len(order[cell]):
            raise SystemExit(f"clockgen.py: {name} has {len(nets)} nets for the {len(order[cell])} pins of {cell}")
        if cell not in kits:
            kits[cell] = KitCell(cell, library)
        pins_of[name] = {pin: names.setdefault(net.lower(), net) for pin, net in zip(order[cell], nets)}
        for pin, supply in SUPPLIES.items():
            if pins_of[name][pin] != supply:
                raise SystemExit(f"clockgen.py: {name} has {pin} on {pins_of[name][pin]}, not on the rail {supply}")
    print(f"clockgen.py: {len(kits)} kit cells: {' '.join(sorted(kits))}")

    # Find the phase drivers and the inputs
    outputs = {}
    for name, cell, nets in instances:
        net = nets[0].lower()
        if net in names and names[net] in ports:
            outputs[net] = (name, cell, nets)
    connections = {}
    for pins in pins_of.values():
        for pin, net in pins.items():
            if pin not in SUPPLIES:
                connections[net] = connections.get(net, 0) + 1
    inputs = [port for port in ports if port.lower() not in outputs and port not in SUPPLIES.values()]
    rows = rows_of(ports, instances, kits, outputs)
    print(f"clockgen.py: {len(rows)} rows, {', '.join(str(len(row)) for row in rows)} cells from the bottom")

    # Collect the pins of each row
    placed, row_pins = [], []
    for index, row in enumerate(rows):
        x, pins, obstacles = 0.0, [], pya.Region()
        for (name, cell, _), mirrored in row:
            kit = kits[cell]
            placed.append((kit, x, index, mirrored))
            for pin, net in pins_of[name].items():
                if pin in SUPPLIES or connections[net] + (net in ports) < 2:
                    continue
                point = Pin(pin, net, kit, x, mirrored)
                point.up = pin == order[cell][0] and net.lower() in outputs
                point.down = connections[net] > 1 or net in inputs
                pins.append(point)
            obstacles += kit.metal2.transformed(placement(kit, x, 0.0, mirrored).to_itype(layout.dbu))
            x += kit.width
        stubs(pins, obstacles, index == len(rows) - 1)
        row_pins.append(pins)
    width = max(x + kit.width for kit, x, _, _ in placed)
    left, right = -1.1, width + 1.1

    # Join the rows on Metal4
    channels = [{} for _ in rows]
    for index, pins in enumerate(row_pins):
        for pin in pins:
            if pin.down:
                channels[index].setdefault(pin.net, []).append(pin.stub)
    trunks = {}
    spread = [net for net in names.values() if sum(net in channel for channel in channels) > 1]
    for net in sorted(spread, key=lambda net: statistics.median(x for channel in channels for x in channel.get(net, []))):
        middle = grid(statistics.median(x for channel in channels for x in channel.get(net, [])))
        x = next(middle + step * 0.5 * sign for step in range(200) for sign in (1, -1)
                 if all(abs(middle + step * 0.5 * sign - other) >= 0.5 for other in trunks.values()))
        trunks[net] = grid(x)
    print(f"clockgen.py: {len(trunks)} nets join rows on Metal4")

    # Pack the tracks
    for net in inputs:
        lowest = next(channel for channel in channels if net in channel)
        lowest[net].append(left + 0.3)
    for net, x in trunks.items():
        for channel in channels:
            if net in channel:
                channel[net].append(x)
    packed = [pack([(*span(xs), net) for net, xs in channel.items()]) for channel in channels]
    print(f"clockgen.py: {', '.join(str(count) for _, count in packed)} Metal3 lines per channel from the bottom")

    # Stack channels and rows
    row_y, track_y, y = [], [], 0.3
    for lines, count in packed:
        first = y + max(count - 1, 0) * PITCH
        track_y.append({net: grid(first - line * PITCH) for net, line in lines.items()})
        row_y.append(grid(first + CLEARANCE))
        y = row_y[-1] + 3.78 + 0.3
    edge = row_y[-1] + 3.78 + TOP

    # Place the cells
    for kit, x, index, mirrored in placed:
        top.insert(pya.DCellInstArray(kit.cell.cell_index(), placement(kit, x, row_y[index], mirrored)))

    # Join the rails at the ends
    for index, y in enumerate(row_y):
        row_end = sum(kit.width for kit, _, row, _ in placed if row == index)
        rect("Metal1", left, y - 0.22, 0.1, y + 0.22)
        rect("Metal1", row_end - 0.1, y + 3.56, right, y + 4.0)
    rect("Metal1", left, row_y[0] - 0.22, left + BAR, row_y[-1] + 0.22)
    rect("Metal1", right - BAR, row_y[0] + 3.56, right, row_y[-1] + 4.0)
    label("Metal1", "VSS", left + BAR / 2, row_y[-1])
    label("Metal1", "VDDD", right - BAR / 2, row_y[-1] + 3.78)

    # Draw the vias and stubs
    for index, pins in enumerate(row_pins):
        base = row_y[index]
        for pin in pins:
            x, y = pin.x, base + pin.y
            rect("Metal1", x - pin.half[0], y - pin.half[1], x + pin.half[0], y + pin.half[1])
            cut("Via1", x, y)
            rect("Metal2", *pad(x, y, pin.stub))
            if pin.down:
                end = track_y[index][pin.net]
                rect("Metal2", pin.stub - 0.1, end - 0.145, pin.stub + 0.1, y + 0.1)
                cut("Via2", pin.stub, end)
                tap(pin.net, pin.stub, end, "Metal3")
            if pin.up:
                rect("Metal2", pin.stub - 0.1, y - 0.1, pin.stub + 0.1, edge)
                label("Metal2", pin.net, pin.stub, edge - 0.2)

    # Draw the trunks
    for net, x in trunks.items():
        ends = [tracks[net] for tracks in track_y if net in tracks]
        rect("Metal4", x - 0.1, min(ends) - 0.145, x + 0.1, max(ends) + 0.145)
        for y in ends:
            cut("Via3", x, y)
            tap(net, x, y, "Metal3")

    # Bring the inputs out left
    for net in inputs:
        y = next(tracks[net] for tracks in track_y if net in tracks)
        tap(net, left + 0.3, y, "Metal3")
        label("Metal3", net, left + 0.3, y)
    draw_tracks()


drawing.run(clockgen_layout)
