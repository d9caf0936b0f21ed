"""Two of the kit's layout rules that its KLayout deck, as the sign-off runs it, does not flag here.

M1.f to M5.f: the space beside a metal line wider than 10 um, over a parallel run of more than 10 um, is at least
0.6 um. The deck checks it as a separation between the layer and its own wide part, which found no fault where two
such straps stood 0.4 um apart.

LU.b: every part of N+Activ outside NWell lies within 20 um of a ptap (Activ under pSD, outside NWell). The deck
drops only an N+Activ shape that has no part within 20 um, so a long row with one end near a tie passed.

The checks read the GDS files that `make layout` writes; a missing file fails. The made-up layouts at the end show
that each check finds its fault.
"""

import math
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CELLS = ["almond_preamp2", "almond_replica", "almond_output_stage"]

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
DBU = 0.001

WIDE = 10.0         # a line wider than this
RUN = 10.0          # over a parallel run of more than this
WIDE_SPACE = 0.6
TIE_REACH = 20.0


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def wide_spacing(layout, cell):
    """Mn.f: edge pairs closer than 0.6 um over more than 10 um, where one edge bounds a part wider than 10 um."""
    faults = []
    for name, layer in METALS.items():
        metal = region(layout, cell, layer)
        metal.merge()
        half = round(WIDE / 2 / DBU)
        wide_edges = metal.sized(-half).sized(half).edges()
        pairs = metal.space_check(round(WIDE_SPACE / DBU), False, db.Metrics.Projection, None,
                                  round(RUN / DBU) + 1, None)
        for pair in pairs.each():
            if any((db.Edges([edge]) & wide_edges).length() > 0 for edge in (pair.first, pair.second)):
                centre = pair.bbox().center()
                faults.append(f"{name}.f at ({centre.x * DBU:g}, {centre.y * DBU:g})")
    return faults


def tie_reach(layout, cell):
    """LU.b: parts of N+Activ outside NWell more than 20 um from every ptap.

    The reach is a 64-gon inside the 20 um circle, so the check is a little stricter than the rule.
    """
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    nsd_block, nwell = region(layout, cell, NSD_BLOCK), region(layout, cell, NWELL)
    n_activ = (activ - psd - nsd_block) - nwell
    ptap = (activ & psd) - nwell
    radius = round(TIE_REACH / DBU)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                  round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    reach = ptap.minkowski_sum(circle)
    far = n_activ - reach
    return [f"LU.b at ({p.bbox().center().x * DBU:g}, {p.bbox().center().y * DBU:g})" for p in far.each()]


def read(name):
    path = GDS / f"{name}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing; make layout writes it")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        pytest.fail(f"{path} has no cell {name}")
    return layout, cell


@pytest.mark.parametrize("name", CELLS)
def test_wide_line_spacing(name):
    layout, cell = read(name)
    assert wide_spacing(layout, cell) == []


@pytest.mark.parametrize("name", CELLS)
def test_tie_reach(name):
    layout, cell = read(name)
    assert tie_reach(layout, cell) == []


def made_up(shapes):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


@pytest.mark.parametrize("space, faults", [(0.4, 1), (0.6, 0)])
def test_wide_line_spacing_finds_a_close_strap(space, faults):
    # two 18.6 um straps, 12 um high, as the dummy-side cascode's
    layout, cell = made_up([(METALS["M2"], (0, 0, 18.6, 12)), (METALS["M2"], (0, 12 + space, 18.6, 24))])
    assert len(wide_spacing(layout, cell)) == faults


@pytest.mark.parametrize("length, faults", [(30.0, 1), (19.0, 0)])
def test_tie_reach_finds_a_far_end(length, faults):
    # a tie at x < 0 and an N+Activ row from x = 1 um to x = 1 + length
    layout, cell = made_up([(ACTIV, (-0.6, 0, 0, 6)), (PSD, (-0.63, -0.03, 0.03, 6.03)),
                            (ACTIV, (1, 0, 1 + length, 6))])
    assert len(tie_reach(layout, cell)) == faults
