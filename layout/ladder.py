# Reference ladder layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing
from drawing import label, place, ptap, rect, um

# Copy the schematic's segment size (um)
SEGMENT_WIDTH = 2.0
SEGMENT_LENGTH = 1.4

# Segment row, left to right: a dummy, S1 (REFN to R1) up to S8 (R7 to REFP), a dummy
GAP = 1.2                        # between resistor bodies
PITCH = SEGMENT_WIDTH + GAP
SEGMENTS = 10
LINES = ["REFN", "R1", "R2", "R3", "R4", "R5", "R6", "R7", "REFP"]

# Every gap line carries the full ladder current, about 125 uA, so the entries and
# the taps are drawn alike. The kit's limits (11 years at 105 C) are 2 mA/um on Metal2,
# 0.4 mA a Via1 cut and 0.36 mA for a Metal1 line under 0.36 um: the 0.7 um Metal2
# line takes 1.4 mA (11x), the two cuts 0.8 mA (6x), the 0.3 um Metal1 pad 0.36 mA (2.9x).
LINE_WIDTH = 0.7
VIA_COLUMNS = 2

# Pad centres of the PCell, and the exits above the guard ring
BOTTOM_PAD = -0.28
TOP_PAD = 1.68
PAD_HALF = 0.15
RING_BOTTOM = -2.6
RING_TOP = 3.2
TIE_HEIGHT = 0.8
RING_SIDE = 1.6                  # from the outer body edges to the ring's Metal1 bars
BAR_WIDTH = 0.6
EXIT = RING_TOP + TIE_HEIGHT + 1.0

drawing.create("ladder")


def via(x, y):
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": VIA_COLUMNS, "vn_rows": 1}, x, y)


def body_left(index):
    return index * PITCH


def gap_centre(index):
    """Centre of the gap to the right of segment index."""
    return body_left(index) + SEGMENT_WIDTH + GAP / 2


# Place the row
def segments():
    for index in range(SEGMENTS):
        place("rppd", {"w": um(SEGMENT_WIDTH), "l": um(SEGMENT_LENGTH), "b": "0"}, body_left(index), 0.0)


# Run each gap line
def gap_lines():
    """Line k joins the top of segment k to the bottom of segment k + 1, and leaves upwards."""
    half = LINE_WIDTH / 2
    for index, net in enumerate(LINES):
        x = gap_centre(index)
        left, right = index, index + 1

        # Join the top pad on the left
        if left > 0:
            rect("Metal1", body_left(left) + SEGMENT_WIDTH - 0.1, TOP_PAD - PAD_HALF, x, TOP_PAD + PAD_HALF)
            via(x, TOP_PAD)

        # Join the bottom pad on the right
        if right < SEGMENTS - 1:
            rect("Metal1", x, BOTTOM_PAD - PAD_HALF, body_left(right) + 0.1, BOTTOM_PAD + PAD_HALF)
            via(x, BOTTOM_PAD)

        # Every line has the same length, whether or not both ends are joined.
        rect("Metal2", x - half, BOTTOM_PAD - 0.15, x + half, EXIT)
        label("Metal2", net, x, EXIT - 0.3)


# Tie the substrate
def guard_ring():
    """Ties above and below the row, joined by Metal1 bars; returns the bars' inner edges."""
    left = -RING_SIDE
    right = body_left(SEGMENTS - 1) + SEGMENT_WIDTH + RING_SIDE
    for y in (RING_BOTTOM - TIE_HEIGHT, RING_TOP):
        ptap(left - BAR_WIDTH, y, right - left + 2 * BAR_WIDTH, TIE_HEIGHT)
    rect("Metal1", left - BAR_WIDTH, RING_BOTTOM - TIE_HEIGHT + 0.1, left, RING_TOP + TIE_HEIGHT - 0.1)
    rect("Metal1", right, RING_BOTTOM - TIE_HEIGHT + 0.1, right + BAR_WIDTH, RING_TOP + TIE_HEIGHT - 0.1)
    label("Metal1", "VSS", left - BAR_WIDTH / 2, 0.7)
    return left, right


# Tie the dummies down
def dummies(left, right):
    """Both pads of each end segment go to the nearer bar."""
    far_right = body_left(SEGMENTS - 1)
    for y in (BOTTOM_PAD, TOP_PAD):
        rect("Metal1", left, y - PAD_HALF, 0.1, y + PAD_HALF)
        rect("Metal1", far_right + SEGMENT_WIDTH - 0.1, y - PAD_HALF, right, y + PAD_HALF)


# Assemble the ladder
def ladder_layout():
    segments()
    gap_lines()
    dummies(*guard_ring())


drawing.run(ladder_layout)
