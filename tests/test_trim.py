# ----------------------------------------------------------------------------
# test_trim.py  Trim deck conditions
# ----------------------------------------------------------------------------

import re

import pytest

from kisora import trim


def info(vdd):
    return {"name": "tt", "vdd": vdd, "temp": 27.0, "header": "header.spice", "netlist": "cells.spice"}


@pytest.mark.parametrize("vdd, preset", [(1.8, 0.9), (1.71, 0.855), (1.89, 0.945)])
def test_preset_is_half_the_supply(vdd, preset):
    assert trim.preset_vctrl(info(vdd)) == pytest.approx(preset)


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_deck_holds_vctrl_at_the_preset(vdd):
    text = trim.deck(info(vdd), codes=[15, 14])
    found = re.findall(r"(?m)^Vctrl\s+vctrl\s+0\s+(\S+)\s*$", text)
    assert len(found) == 1 and float(found[0]) == pytest.approx(vdd / 2)
