# SG13G2 layers and drawn devices

import gdstk

GRID = 0.005
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "mim": (36, 0), "thickgateox": (44, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "vmim": (129, 0),
}
LABEL_TYPE = 25

# Cut size, space and the enclosure kept by the metals around a cut
CUTS = {
    "cont": (0.16, 0.18, 0.07), "via1": (0.19, 0.22, 0.05), "via2": (0.19, 0.22, 0.05),
    "via3": (0.19, 0.22, 0.05), "via4": (0.19, 0.22, 0.05), "topvia1": (0.42, 0.42, 0.42),
    "vmim": (0.42, 0.84, 0.36),
}
ARRAY_SPACE = 0.29  # Vn.b1, between the cuts of an array larger than 3 by 3
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
PAD = 0.29  # a single via with its 0.05 enclosure


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number, kind = LAYER[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=LABEL_TYPE))

    def cuts(self, layer, x0, y0, x1, y1, margin=None):
        """Fill a box with cuts, centred, keeping the layer's enclosure (or margin) inside its edges."""
        size, space, enclosure = CUTS[layer]
        margin = enclosure if margin is None else margin
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6)
        rows = int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6)
        if layer.startswith("via") and columns > 3 and rows > 3:
            space = ARRAY_SPACE
            columns = int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6)
            rows = int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f})")
        left = snap((x0 + x1 - columns * (size + space) + space) / 2)
        bottom = snap((y0 + y1 - rows * (size + space) + space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, x0, y0, x1, y1):
        """Metal from metal{lower} to metal{lower+1} over a box, with the cuts between."""
        self.box(METALS[lower - 1], x0, y0, x1, y1)
        self.box(METALS[lower], x0, y0, x1, y1)
        self.cuts(f"via{lower}", x0, y0, x1, y1)


class Mos:
    """A MOS of ng fingers drawn with its body tap on the left.

    Local coordinates put the active area at (0, 0) to (xa, wf), the gate strap
    below it and the source bar above it, so every pin's wire leaves upwards.
    flip mirrors the device about the origin's row, for the row above the channel.
    """

    def __init__(self, kind, w, l, ng):
        self.kind, self.l, self.ng = kind, l, ng
        self.thick = kind in ("nh", "ph")
        self.pmos = kind in ("p", "ph")
        self.wf = snap(w / ng)
        self.strips = [snap(0.15 + i * (l + 0.38)) for i in range(ng + 1)]
        self.xa = snap(self.strips[-1] + 0.15)
        self.well_enclosure = 0.62 if self.thick else 0.31
        self.left = 1.74 if self.pmos else 1.68
        self.right = self.xa + (self.well_enclosure if self.pmos else 0.27 if self.thick else 0.0)
        self.top = self.wf + 0.57

    def draw(self, canvas, ox, oy, flip=False, every=False):
        """Draw at (ox, oy); return the pins as (terminal, x, y where the wire starts) and the well box."""
        sign = -1 if flip else 1
        wf, l, xa = self.wf, self.l, self.xa

        def box(layer, x0, y0, x1, y1):
            canvas.box(layer, ox + x0, oy + sign * y0, ox + x1, oy + sign * y1)

        def cuts(layer, x0, y0, x1, y1, margin=None):
            canvas.cuts(layer, ox + x0, oy + sign * y0, ox + x1, oy + sign * y1, margin)

        pins = []

        # Active area and contact columns
        box("activ", 0, 0, xa, wf)
        count = max(1, int((wf - 0.14 + 0.18) / 0.34 + 1e-6))
        low = snap((wf - (count * 0.34 - 0.18)) / 2)
        high = snap(low + count * 0.34 - 0.18)
        source_bar = (wf + 0.28, wf + 0.57)
        for i, x in enumerate(self.strips):
            cuts("cont", x - 0.08, low, x + 0.08, high, 0)
            box("metal1", x - 0.105, low - 0.05, x + 0.105, source_bar[1] if i % 2 == 0 else high + 0.05)

        # Gates, strap and gate bar
        gates = [snap(x + 0.19) for x in self.strips[:-1]]
        for x in gates:
            box("gatpoly", x, -0.16, x + l, wf + 0.18)
        strap = [gates[0], gates[-1] + l]
        if strap[1] - strap[0] < 0.30:
            middle = (strap[0] + strap[1]) / 2
            strap = [snap(middle - 0.15), snap(middle - 0.15) + 0.30]
        box("gatpoly", strap[0], -0.46, strap[1], -0.16)
        number = max(1, int((strap[1] - strap[0] - 0.14 + 0.18) / 0.34 + 1e-6))
        first = snap((strap[0] + strap[1] - (number * 0.34 - 0.18)) / 2)
        for k in range(number):
            box("cont", first + k * 0.34, -0.39, first + k * 0.34 + 0.16, -0.23)
        box("metal1", -0.595, -0.44, first + number * 0.34 - 0.18 + 0.05, -0.18)
        box("via1", -0.545, -0.405, -0.355, -0.215)
        box("metal2", -0.595, -0.455, -0.305, -0.165)
        pins.append(("g", ox - 0.45, oy + sign * -0.455))

        # Source bar and its pads
        evens = self.strips[0::2]
        box("metal1", evens[0] - 0.105, source_bar[0], evens[-1] + 0.105, source_bar[1])
        for x in evens if every else evens[:1]:
            box("metal1", x - 0.145, source_bar[0], x + 0.145, source_bar[1])
            box("via1", x - 0.095, source_bar[0] + 0.05, x + 0.095, source_bar[0] + 0.24)
            box("metal2", x - 0.145, source_bar[0], x + 0.145, source_bar[1])
            pins.append(("s", ox + x, oy + sign * source_bar[0]))

        # Drain bar on metal2
        odds = self.strips[1::2]
        if wf < 1.0:
            bar = (snap(wf / 2 - 0.145), snap(wf / 2 - 0.145) + 0.29)
            for x in odds:
                box("metal1", x - 0.145, bar[0], x + 0.145, bar[0] + 0.35)
                box("via1", x - 0.095, bar[0] + 0.05, x + 0.095, bar[0] + 0.24)
        else:
            bar = (low - 0.05, high + 0.05)
            for x in odds:
                cuts("via1", x - 0.105, bar[0] + 0.04, x + 0.105, bar[1] - 0.04, 0.01)
        box("metal2", odds[0] - 0.145, bar[0], odds[-1] + 0.145, bar[1])
        for x in odds if every else odds[:1]:
            pins.append(("d", ox + x, oy + sign * bar[0]))

        # Body tap
        tap = (min(0, snap(wf / 2 - 0.25)), max(wf, snap(wf / 2 - 0.25) + 0.5))
        box("activ", -1.5, tap[0], -1.2, tap[1])
        taps = max(1, int((tap[1] - tap[0] - 0.14 + 0.18) / 0.34 + 1e-6))
        tap_low = snap((tap[0] + tap[1] - (taps * 0.34 - 0.18)) / 2)
        cuts("cont", -1.43, tap_low, -1.27, tap_low + taps * 0.34 - 0.18, 0)
        box("metal1", -1.455, tap_low - 0.05, -1.245, source_bar[1])
        box("metal1", -1.495, source_bar[0], -1.205, source_bar[1])
        box("via1", -1.445, source_bar[0] + 0.05, -1.255, source_bar[0] + 0.24)
        box("metal2", -1.495, source_bar[0], -1.205, source_bar[1])
        pins.append(("b", ox - 1.35, oy + sign * source_bar[0]))

        # Implants, thick oxide and well
        well = None
        if self.pmos:
            extension = 0.4 if self.thick else 0.3
            box("psd", -0.18, -extension, xa + 0.18, wf + extension)
            enclosure = self.well_enclosure
            y0, y1 = min(tap[0] - 0.24, -enclosure), max(tap[1] + 0.24, wf + enclosure)
            well = (ox - 1.74, min(oy + sign * y0, oy + sign * y1), ox + xa + enclosure, max(oy + sign * y0, oy + sign * y1))
        else:
            box("psd", -1.68, tap[0] - 0.18, -1.02, tap[1] + 0.18)
        if self.thick:
            box("thickgateox", -0.27, -0.6, xa + 0.27, wf + 0.6)
        return pins, well
