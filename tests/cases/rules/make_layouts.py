#!/usr/bin/env python3
# Rule check test layouts

import os
import sys

import klayout.db as db

# Layer numbers as the kit's layer map writes them. They are typed here
# again rather than taken from layout/rules.py, so a wrong number in the
# script shows up as a wrong count.
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    1: (8, 0),
    2: (10, 0),
    3: (30, 0),
    4: (50, 0),
    5: (67, 0),
}
METAL1_PIN = (8, 2)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# Spacing of the case cells, wide enough that no tie reaches a neighbour
PITCH = 80.0


class Builder:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.slot = 0

    def box(self, cell, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def case(self, name, draw, rotate=False):
        cell = self.layout.create_cell(name)
        draw(self, cell)
        x = (self.slot % 6) * PITCH
        y = (self.slot // 6) * PITCH
        self.slot += 1
        rotation = 1 if rotate else 0
        trans = db.DCplxTrans(1.0, 90.0 * rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def write(self, folder, file_name):
        path = os.path.join(folder, file_name)
        self.layout.write(path)
        print(f"make_layouts: wrote {path} (top cell {self.top.name})")


# substrate tie: P+ Activ in pSD, outside any NWell
def tie(builder, cell, x, y, size=1.0):
    builder.box(cell, ACTIV, x, y, x + size, y + size)
    builder.box(cell, PSD, x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)


# N+ transistor: Activ outside pSD with a gate across it
def nmos(builder, cell, x1, y1, x2, y2):
    builder.box(cell, ACTIV, x1, y1, x2, y2)
    middle = 0.5 * (x1 + x2)
    builder.box(cell, GATPOLY, middle - 0.065, y1 - 0.18, middle + 0.065, y2 + 0.18)


# N+ whose farthest part lies reach um from the tie edge, along x
def lub_axis(reach, length=0.5):
    def draw(builder, cell):
        tie(builder, cell, 0.0, 0.0)
        nmos(builder, cell, 1.0 + reach - length, 0.0, 1.0 + reach, 1.0)
    return draw


# N+ whose farthest corner lies offset um from the tie corner in x and y
def lub_diagonal(offset, size=1.0):
    def draw(builder, cell):
        tie(builder, cell, 0.0, 0.0)
        corner = 1.0 + offset
        nmos(builder, cell, corner - size, corner - size, corner, corner)
    return draw


# a line of width wide beside a line of width other at space, both length long
def pair(layer, wide, other, space, length, shift=0.0):
    def draw(builder, cell):
        builder.box(cell, layer, 0.0, 0.0, wide, length)
        builder.box(cell, layer, wide + space, shift, wide + space + other, shift + length)
    return draw


def square_pair(layer, size, space, shift=0.0):
    return pair(layer, size, size, space, size, shift)


# LU.b at 21 um with a P+ Activ in NWell and a bare pSD nearby, neither a tie
def lub_fake_ties(builder, cell):
    lub_axis(21.0)(builder, cell)
    builder.box(cell, NWELL, 24.0, -1.0, 28.0, 2.0)
    builder.box(cell, ACTIV, 25.0, 0.0, 26.0, 1.0)
    builder.box(cell, PSD, 24.9, -0.1, 26.1, 1.1)
    builder.box(cell, PSD, 19.0, 3.0, 21.0, 4.0)


def clean(folder):
    builder = Builder("rules_clean")
    builder.case("lub_axis_19u5", lub_axis(19.5))
    builder.case("lub_diagonal_19u4", lub_diagonal(13.7))
    builder.case("m1_e_0u22", pair(METAL[1], 0.40, 0.16, 0.22, 5.0))
    builder.case("m1_f_0u60", square_pair(METAL[1], 12.0, 0.60))
    for number in (2, 3, 4, 5):
        builder.case(f"m{number}_e_0u24", pair(METAL[number], 0.50, 0.20, 0.24, 5.0), rotate=(number == 3))
        builder.case(f"m{number}_f_0u60", square_pair(METAL[number], 12.0, 0.60))
    builder.case("tm2_5u0", pair(TOPMETAL2, 6.0, 2.0, 5.0, 60.0))
    builder.write(folder, "clean.gds")


def violations(folder):
    builder = Builder("rules_violations")
    builder.case("lub_21u", lub_fake_ties)
    builder.case("m1_e_0u20", pair(METAL[1], 0.40, 0.16, 0.20, 5.0))
    builder.case("m3_e_0u22", pair(METAL[3], 0.50, 0.20, 0.22, 5.0), rotate=True)
    builder.case("m2_f_0u50", square_pair(METAL[2], 12.0, 0.50))
    builder.case("tm2_4u5", pair(TOPMETAL2, 6.0, 2.0, 4.5, 60.0))
    builder.write(folder, "violations.gds")


def every_metal(folder):
    builder = Builder("rules_every_metal")
    builder.case("m1_e_0u20", pair(METAL[1], 0.40, 0.16, 0.20, 5.0))
    builder.case("m1_f_0u50", square_pair(METAL[1], 12.0, 0.50))
    for number in (2, 3, 4, 5):
        builder.case(f"m{number}_e_0u22", pair(METAL[number], 0.50, 0.20, 0.22, 5.0))
        builder.case(f"m{number}_f_0u50", square_pair(METAL[number], 12.0, 0.50))
    builder.case("tm2_4u5", pair(TOPMETAL2, 6.0, 2.0, 4.5, 60.0))
    builder.write(folder, "every_metal.gds")


# Both lines of each pair wide, and a wide line beside a narrow one for the 0.6 um rule
def wide_pairs(folder):
    builder = Builder("rules_wide_pairs")
    builder.case("m1_e_both_wide", pair(METAL[1], 0.40, 0.40, 0.20, 5.0))
    builder.case("m2_f_both_wide", square_pair(METAL[2], 12.0, 0.50))
    builder.case("m2_f_narrow", pair(METAL[2], 12.0, 0.20, 0.50, 12.0))
    builder.case("tm2_both_wide", pair(TOPMETAL2, 6.0, 6.0, 4.5, 60.0))
    builder.write(folder, "wide_pairs.gds")


# Pin shape on 8/2 only, at 0.10 um from a wide line
def pin_only(builder, cell):
    builder.box(cell, METAL[1], 0.0, 0.0, 0.40, 5.0)
    builder.box(cell, METAL1_PIN, 0.50, 0.0, 0.66, 5.0)


# N+ in NWell, far from every tie
def nplus_in_nwell(builder, cell):
    builder.box(cell, NWELL, -1.0, -1.0, 2.0, 2.0)
    nmos(builder, cell, 0.0, 0.0, 1.0, 1.0)


def scope(folder):
    builder = Builder("rules_scope")
    builder.case("m1_narrow_0u30", pair(METAL[1], 0.30, 0.30, 0.20, 5.0))
    builder.case("m1_run_0u8", pair(METAL[1], 0.40, 0.40, 0.20, 5.0, shift=4.2))
    builder.case("m1_run_1u0", pair(METAL[1], 0.40, 0.40, 0.20, 5.0, shift=4.0))
    builder.case("m2_narrow_0u39", pair(METAL[2], 0.39, 0.39, 0.22, 5.0))
    builder.case("m2_f_run_9u", square_pair(METAL[2], 12.0, 0.50, shift=3.0))
    builder.case("m2_f_width_10u", pair(METAL[2], 10.0, 10.0, 0.50, 12.0))
    builder.case("tm2_run_40u", pair(TOPMETAL2, 6.0, 2.0, 4.5, 40.0))
    builder.case("tm2_width_5u", pair(TOPMETAL2, 5.0, 2.0, 4.5, 60.0))
    builder.case("tm1_2u0", pair(TOPMETAL1, 6.0, 2.0, 2.0, 60.0))
    builder.case("m1_pin_only", pin_only)
    builder.case("nplus_in_nwell", nplus_in_nwell)
    builder.write(folder, "scope.gds")


# Two violations of each kind in swapped places and drawing order
def order(folder, swapped):
    name = "order_b" if swapped else "order_a"
    builder = Builder(f"rules_{name}")
    cases = [
        ("lub_21u", lub_axis(21.0)),
        ("lub_diagonal_22u6", lub_diagonal(16.0)),
        ("m1_e_0u21", pair(METAL[1], 0.40, 0.16, 0.21, 5.0)),
        ("m1_e_0u20", pair(METAL[1], 0.40, 0.16, 0.20, 5.0)),
    ]
    if swapped:
        cases.reverse()
    for cell_name, draw in cases:
        builder.case(cell_name, draw)
    builder.write(folder, f"{name}.gds")


# N+ across the 20 um reach, from 18 um to 22 um of the tie
def straddle(folder):
    builder = Builder("rules_straddle")
    builder.case("lub_18u_to_22u", lub_axis(22.0, length=4.0))
    builder.write(folder, "straddle.gds")


def no_ties(folder):
    builder = Builder("rules_no_ties")
    builder.case("nmos_alone", lambda builder, cell: nmos(builder, cell, 0.0, 0.0, 1.0, 1.0))
    builder.write(folder, "no_ties.gds")


# Two top cells, one clean and one with an M1.e violation
def two_tops(folder):
    builder = Builder("left")
    pair(METAL[1], 0.40, 0.16, 0.22, 5.0)(builder, builder.top)
    right = builder.layout.create_cell("right")
    pair(METAL[1], 0.40, 0.16, 0.20, 5.0)(builder, right)
    builder.write(folder, "two_tops.gds")


# Top cell with a GatPoly shape only
def empty(folder):
    builder = Builder("rules_empty")
    builder.box(builder.top, GATPOLY, 0.0, 0.0, 1.0, 0.13)
    builder.write(folder, "empty.gds")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_layouts.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    clean(folder)
    violations(folder)
    every_metal(folder)
    scope(folder)
    wide_pairs(folder)
    order(folder, swapped=False)
    order(folder, swapped=True)
    straddle(folder)
    no_ties(folder)
    two_tops(folder)
    empty(folder)


if __name__ == "__main__":
    main()
