#!/usr/bin/env python3
# ------------------------------------------------------------------
# guardring_cases.py  synthetic guard ring layouts for the tests
# ------------------------------------------------------------------

# Writes one GDS a case into the folder given on the command line. The
# GDS are generated for every run and never committed.

import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI1   = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
MET3  = (70, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)

LABEL = {MET1: (68, 5), MET2: (69, 5)}

WIDTH   = 500
CUT     = 170
CORNER  = 310
IMPLANT = 125
GRID    = 5

# cut layer, spacing of the guard_ring primitive
CUTS = {"licon": (LICON, 170), "mcon": (MCON, 190)}


# ------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.devices = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(x, y)))

    def device_cell(self, implant):
        if implant not in self.devices:
            cell = self.layout.create_cell(f"fet_{implant[0]}")
            self.box(cell, DIFF, 0, 0, 1000, 2000)
            self.box(cell, POLY, 400, -200, 600, 2200)
            self.box(cell, implant, -125, -125, 1125, 2125)
            self.devices[implant] = cell
        return self.devices[implant]

    def device(self, name, x, y, implant=NSDM, parent=None, cell=None):
        cell = cell or self.device_cell(implant)
        parent = parent or self.top
        instance = parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        instance.set_property(61, name)

    def ring(self, x1, y1, x2, y2, kind="p", cut=(), gap=GRID, missing=(), net="VSS",
             layers=("tap", "li1", "met1"), corner=(), kiss=(), drop=(), contacts=None):
        """Ring inside (x1 y1 x2 y2) outwards, drawn as guard_ring draws it.

        cut      layers cut by a gap on the right side
        missing  sides left out on every layer
        layers   layers drawn, of tap, li1 and met1
        corner   layers without the bottom left corner square
        kiss     layers whose right side is two pieces meeting at one point
        drop     (cut layer, side) pairs drawn without cuts
        contacts function (cut layer, side, starts) returning the cut starts
        """
        w = WIDTH
        middle = (y1 + y2) // 2
        sides = {
            "bottom": (x1 - w, y1 - w, x2 + w, y1),
            "top":    (x1 - w, y2, x2 + w, y2 + w),
            "left":   (x1 - w, y1, x1, y2),
            "right":  (x2, y1, x2 + w, y2),
        }
        shapes = {"tap": TAP, "li1": LI1, "met1": MET1}
        for layer_name in layers:
            layer = shapes[layer_name]
            for side, (a, b, c, d) in sides.items():
                if side in missing:
                    continue
                if side == "bottom" and layer_name in corner:
                    a = x1
                if side == "right" and layer_name in cut:
                    self.box(self.top, layer, a, b, c, middle)
                    self.box(self.top, layer, a, middle + gap, c, d)
                elif side == "right" and layer_name in kiss:
                    self.box(self.top, layer, a, b, a + w // 2, middle)
                    self.box(self.top, layer, a + w // 2, middle, c, d)
                else:
                    self.box(self.top, layer, a, b, c, d)

        implant = PSDM if kind == "p" else NSDM
        self.box(self.top, implant, x1 - w - IMPLANT, y1 - w - IMPLANT, x2 + w + IMPLANT, y2 + w + IMPLANT)
        if kind == "n":
            self.box(self.top, NWELL, x1 - w - 1000, y1 - w - 1000, x2 + w + 1000, y2 + w + 1000)

        # cuts centred in strips that stop CORNER short of the inner corners
        cut_names = ("licon", "mcon") if "met1" in layers else ("licon",)
        inner = {"bottom": (x1, x2), "top": (x1, x2), "left": (y1, y2), "right": (y1, y2)}
        for cut_name in cut_names:
            layer, space = CUTS[cut_name]
            pitch = CUT + space
            for side, (a, b, c, d) in sides.items():
                if side in missing or (cut_name, side) in drop:
                    continue
                low, high = inner[side]
                length = high - low - 2 * CORNER
                count = (length + space) // pitch
                inset = (length - count * pitch + space) // 2 // GRID * GRID
                starts = [low + CORNER + inset + index * pitch for index in range(count)]
                if side == "right" and (cut or kiss):
                    starts = [s for s in starts if s + CUT <= middle - WIDTH or s >= middle + WIDTH]
                if contacts:
                    starts = contacts(cut_name, side, starts)
                for start in starts:
                    if side in ("bottom", "top"):
                        x, y = start, (b + d - CUT) // 2
                    else:
                        x, y = (a + c - CUT) // 2, start
                    self.box(self.top, layer, x, y, x + CUT, y + CUT)

        if net and "left" not in missing and "met1" in layers:
            self.label(MET1, net, x1 - w // 2, middle)

    def write(self, folder):
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))


def pair(case, x=0, y=0, prefix="pair", implant=NSDM):
    case.device(f"{prefix}_a", x, y, implant)
    case.device(f"{prefix}_b", x + 2500, y, implant)


# The pair spans (0 0 3500 2000), and its ring sits 2 um clear of it.
RING_Y1 = -2000
RING_Y2 = 4000


def pair_ring(case, **options):
    case.ring(-2000, RING_Y1, 5500, RING_Y2, **options)


# ------------------------------------------------------------------
# cases
# ------------------------------------------------------------------

def build():
    cases = []

    def case(name):
        item = Case(name)
        cases.append(item)
        return item

    c = case("closed")
    pair(c)
    pair_ring(c)

    c = case("gap")
    pair(c)
    pair_ring(c, cut=("tap", "li1", "met1"))

    c = case("met1_cut")
    pair(c)
    pair_ring(c, cut=("met1",))

    c = case("segment")
    pair(c)
    pair_ring(c, missing=("right",))

    c = case("wrong_net")
    pair(c)
    pair_ring(c, net="OTHER")

    c = case("two_groups")
    pair(c)
    pair_ring(c)
    c.device("lone_a", 20000, 0)

    c = case("wiring")
    pair(c)
    pair_ring(c)
    c.box(c.top, MET1, -2000, 800, 5500, 1200)
    c.box(c.top, MET1, 1500, -2000, 2000, 3000)

    c = case("n_ring")
    pair(c, implant=PSDM)
    pair_ring(c, kind="n", net="VDD")

    c = case("missing")
    pair(c)

    c = case("neighbour")
    pair(c)
    c.device("next_a", 9000, 0)
    c.ring(7500, -2000, 11500, 4000)

    c = case("nested_cut")
    pair(c)
    pair_ring(c, cut=("met1",))
    c.ring(-5000, -5000, 8500, 7000)

    c = case("nested_mixed")
    pair(c)
    pair_ring(c, cut=("met1",))
    c.ring(-5000, -5000, 8500, 7000, cut=("tap", "li1"))

    c = case("nested_inner_vss")
    pair(c)
    pair_ring(c, net="VSS")
    c.ring(-5000, -5000, 8500, 7000, net="OTHER")

    c = case("nested_inner_other")
    pair(c)
    pair_ring(c, net="OTHER")
    c.ring(-5000, -5000, 8500, 7000, net="VSS")

    c = case("met2_label")
    pair(c)
    pair_ring(c, net=None)
    c.box(c.top, VIA1, -2400, 900, -2200, 1100)
    c.box(c.top, MET2, -2450, 850, -1000, 1150)
    c.label(MET2, "VSS", -1200, 1000)

    c = case("hierarchy")
    block = c.layout.create_cell("block")
    c.device("m1", 0, 0, parent=block)
    c.device("m2", 2500, 0, parent=block)
    instance = c.top.insert(db.CellInstArray(block.cell_index(), db.Trans(0, 0)))
    instance.set_property(61, "blk")
    pair_ring(c)

    # A resistor has no gate, so its poly stands for it, and a plate of
    # metal alone gives the check nothing to enclose.
    c = case("no_gate")
    resistor = c.layout.create_cell("resistor")
    c.box(resistor, POLY, 0, 0, 350, 2000)
    plate = c.layout.create_cell("plate")
    c.box(plate, MET3, 0, 0, 1000, 1000)
    c.device("res_a", 0, 0, cell=resistor)
    c.device("res_b", 2500, 0, cell=resistor)
    c.device("plate_a", 1000, 500, cell=plate)
    pair_ring(c)

    # corner points
    for layer in ("tap", "li1", "met1"):
        c = case(f"corner_{layer}")
        pair(c)
        pair_ring(c, corner=(layer,))

    c = case("kiss")
    pair(c)
    pair_ring(c, kiss=("tap", "li1", "met1"))

    # contacts along the sides
    for cut_name in ("licon", "mcon"):
        c = case(f"no_{cut_name}_side")
        pair(c)
        pair_ring(c, drop=((cut_name, "right"),))

    # One cut and all above it move up a grid step, which opens one gap
    # of the space plus 5 nm.
    def spread(cut_name, side, starts):
        if side != "right":
            return starts
        half = len(starts) // 2
        return starts[:half] + [start + GRID for start in starts[half:]]

    for cut_name in ("licon", "mcon"):
        c = case(f"{cut_name}_space_past")
        pair(c)
        pair_ring(c, contacts=lambda name, side, starts, cut_name=cut_name:
                  spread(name, side, starts) if name == cut_name else starts)

    # The end stretch of licon is tried at the bottom of the right side
    # and that of mcon at its top, 0.48 um and 0.50 um from the corners.
    def licon_end(offset):
        def move(name, side, starts):
            if name != "licon" or side != "right":
                return starts
            return [RING_Y1 + CORNER + CUTS["licon"][1] + offset] + starts[1:]
        return move

    def mcon_end(offset):
        def move(name, side, starts):
            if name != "mcon" or side != "right":
                return starts
            return starts[:-1] + [RING_Y2 - CORNER - CUTS["mcon"][1] - offset - CUT]
        return move

    for name, move in (("licon_end_limit", licon_end(0)), ("licon_end_past", licon_end(GRID)),
                       ("mcon_end_limit", mcon_end(0)), ("mcon_end_past", mcon_end(GRID))):
        c = case(name)
        pair(c)
        pair_ring(c, contacts=move)

    # A device's own tap ring has tap, li1 and licon but no met1, and
    # sits inside the guard ring as in the switch cells.
    def device_ring(item):
        item.ring(-700, -700, 4200, 2700, layers=("tap", "li1"), net=None)

    for name, options in (("device_ring", {}),
                          ("device_tap_gap", {"cut": ("tap",)}),
                          ("device_li1_gap", {"cut": ("li1",)}),
                          ("device_tap_corner", {"corner": ("tap",)}),
                          ("device_no_licon", {"drop": (("licon", "right"),)})):
        c = case(name)
        pair(c)
        device_ring(c)
        pair_ring(c, **options)

    # inner ring short of an mcon side, outer ring cut on met1
    c = case("inner_no_mcon")
    pair(c)
    pair_ring(c, drop=(("mcon", "right"),))
    c.ring(-5000, -5000, 8500, 7000, cut=("met1",))

    # inner corner cut at 45 degrees on every layer
    c = case("chamfer")
    pair(c)
    pair_ring(c)
    for layer in (TAP, LI1, MET1):
        corner = db.Polygon([db.Point(-2000, -2000), db.Point(-2000, -1500), db.Point(-1500, -2000)])
        c.top.shapes(c.layout.layer(*layer)).insert(corner)

    # tap, li1 and met1 plates over the pair, a ring without a hole
    c = case("plate")
    pair(c)
    for layer in (TAP, LI1, MET1):
        c.box(c.top, layer, -2500, -2500, 6000, 4500)
    c.box(c.top, PSDM, -2625, -2625, 6125, 4625)
    c.box(c.top, LICON, -2300, -2300, -2130, -2130)
    c.box(c.top, MCON, -2300, -2300, -2130, -2130)
    c.label(MET1, "VSS", -2250, 1000)

    return cases


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: guardring_cases.py FOLDER\n")
        return 2
    os.makedirs(argv[1], exist_ok=True)
    for item in build():
        item.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
