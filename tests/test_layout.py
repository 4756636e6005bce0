"""Tests of the drawn core's implants: each diffusion and tap lies 0.125 um inside its own implant
(nsd.5a, psd.5a of the SKY130 periphery rules), except on a side where the other implant takes over."""
import os
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import divider_sc  # noqa: E402
from layers import DIFF, NSDM, PSDM, TAP  # noqa: E402

ENC = 0.125  # nsd.5a / psd.5a


def layer(cell, pair):
    return cell.get_polygons(layer=pair[0], datatype=pair[1])


def misses(cell, own, other):
    """Places within ENC of the diffusion and tap that the own implant covers, where neither that implant
    nor the other one lies. A mitred offset asks for square corners, no looser than the rule's distance."""
    implant = layer(cell, own)
    active = gdstk.boolean(layer(cell, DIFF) + layer(cell, TAP), implant, "and")
    grown = gdstk.offset(active, ENC, join="miter")
    return gdstk.boolean(grown, implant + layer(cell, other), "not")


def strip(psdm_x1):
    """A p+ tap 2 um long with psdm 0.125 above and below it, ending at psdm_x1."""
    cell = gdstk.Cell("strip")
    cell.add(gdstk.rectangle((0, 0), (2, 0.25), layer=TAP[0], datatype=TAP[1]))
    cell.add(gdstk.rectangle((-ENC, -ENC), (psdm_x1, 0.25 + ENC), layer=PSDM[0], datatype=PSDM[1]))
    return cell


def test_flush_end_is_found():
    found = misses(strip(2.0), PSDM, NSDM)
    assert len(found) == 1
    (x0, _), (x1, _) = found[0].bounding_box()
    assert (x0, x1) == pytest.approx((2.0, 2.0 + ENC))


def test_enclosed_end_passes():
    assert misses(strip(2.0 + ENC), PSDM, NSDM) == []


@pytest.fixture(scope="module")
def core():
    top, _ = divider_sc.build()
    return top


@pytest.mark.parametrize("own, other", [(PSDM, NSDM), (NSDM, PSDM)], ids=["psdm", "nsdm"])
def test_core_implants_enclose(core, own, other):
    found = misses(core, own, other)
    assert found == [], [p.bounding_box() for p in found[:4]]

