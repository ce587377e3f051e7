# ------------------------------------------------------------------------------
# test_groups.py
# Core noise devices grouped by their nets, currents over the cycle
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

from hyatune import pnoise

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("pnoise_bench", ROOT / "benches" / "pnoise.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# An extracted core in miniature: unnamed units, floating metal tied off, wire capacitance.
CORE = """
.subckt hyatune_core vcc gnd vcas itaila itailb inpa inna inpb innb fap fan fbp fbn ccp ccn colp coln
X0 colp bfbp gnd rppd l=5.18u w=1.18u
X1 coln bfan gnd rppd l=2.86u w=1.18u
X2 coln bfbn gnd rppd l=5.18u w=1.18u
X3 colp bfap gnd rppd l=2.86u w=1.18u
X4 vcc colp gnd rppd l=2.05u w=4u
X5 vcc coln gnd rppd l=2.05u w=4u
X6 pcp inpa itaila gnd npn13g2 nx=1
X7 pcp inpa itaila gnd npn13g2 nx=1
X8 pcn inna itaila gnd npn13g2 nx=1
X9 pcn inna itaila gnd npn13g2 nx=1
X10 pcp inpb itailb gnd npn13g2 nx=1
X11 pcn innb itailb gnd npn13g2 nx=1
X12 ccp vcas pcp gnd npn13g2 nx=4
X13 ccn vcas pcn gnd npn13g2 nx=4
X14 vcc bfap fap gnd npn13g2 nx=3
X15 vcc bfan fan gnd npn13g2 nx=3
X16 vcc bfbp fbp gnd npn13g2 nx=3
X17 vcc bfbn fbn gnd npn13g2 nx=3
Cw0 bfan net_22_31 4.169e-17
Cw1 colp gnd 2.1e-15
Rfloat0 net_22_31 0 1e15
.ends hyatune_core
"""


def groups(text):
    _, instances = pnoise.subcircuit(text, "hyatune_core")
    return pnoise.core_groups(instances, pnoise.elements(text, "hyatune_core"))


def test_every_device_lands_in_its_group():
    found = groups(CORE)
    counts = {role: (len(sides["p"]), len(sides["n"])) for role, sides in found.items()}
    assert counts == {"pair_a": (2, 2), "pair_b": (1, 1), "cascode": (1, 1), "follower_fast": (1, 1),
                      "follower_slow": (1, 1), "base_fast": (1, 1), "base_slow": (1, 1), "load": (1, 1)}
    assert [one.name for one in found["base_slow"]["n"]] == ["x2"]
    assert [one.name for one in found["follower_fast"]["p"]] == ["x14"]


# each change breaks the grouping, and the message names what failed
@pytest.mark.parametrize("old, new, message", [
    ("Cw0", "X18 pcp vcas itaila gnd npn13g2 nx=1\nCw0", "fit no group"),
    ("X9 pcn inna itaila gnd npn13g2 nx=1\n", "", "pair_a"),
    ("Rfloat0 net_22_31 0 1e15", "R9 colp coln 2k", "r9"),
    ("Rfloat0 net_22_31 0 1e15", "Rfloat0 pcp 0 1e15", "rfloat0"),
], ids=["strange_nets", "unequal_sides", "noisy_resistor", "large_resistor_on_used_net"])
def test_a_broken_grouping_stops_the_bench(old, new, message):
    assert old in CORE
    with pytest.raises(pnoise.MeasurementFailed, match=message):
        groups(CORE.replace(old, new))


# ------------------------------------------------------------------ currents over the cycle
def test_waveforms_take_the_operating_point_mean():
    shape = 1.0 + np.cos(np.linspace(0, 2 * np.pi, 72, endpoint=False))
    waveforms = {"paira_c": 0.9e-3 * shape, "paira_b": 4e-6 * shape}
    point = {"paira_ic": 1.0e-3, "paira_ib": 5e-6}
    scaled = bench.to_operating_point(waveforms, point)
    assert np.mean(scaled["paira_c"]) == pytest.approx(1.0e-3)
    assert np.mean(scaled["paira_b"]) == pytest.approx(5e-6)
    assert scaled["paira_c"].max() / scaled["paira_c"].mean() == pytest.approx(2.0)


@pytest.mark.parametrize("mean", [3.4e-3 * 20, 1e-5])
def test_a_waveform_far_from_the_operating_point_stops_the_bench(mean):
    with pytest.raises(pnoise.MeasurementFailed, match="paira_c"):
        bench.to_operating_point({"paira_c": np.full(72, mean)}, {"paira_ic": 1.1e-3})
