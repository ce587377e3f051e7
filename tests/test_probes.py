# ------------------------------------------------------------------------------
# test_probes.py
# Generated loop break, pair gain and tail sections
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import probes  # noqa: E402

PARENT = """
.subckt hyatune VCC GND VCTRL IBIAS OUTP OUTN
xbias   VCC GND IBIAS bdrv vcas vcasf                  toy_bias
xcore   VCC GND vcas itaila itailb fap fan fbp fbn fap fan fbp fbn colp coln colp coln hyatune_core
xdriver VCC GND colp coln bdrv OUTP OUTN               hyatune_driver
xcb1    VCC GND cap_cmim w=30u l=30u                   ; bypass
.ends

.subckt toy_bias vcc gnd ibias bdrv vcas vcasf
xq1 ibias ibias 0 gnd npn13G2 Nx=1
.ends
"""


@pytest.fixture
def subckts(tmp_path):
    parent = tmp_path / "hyatune.sp"
    parent.write_text(PARENT)
    return probes.read_subckts(probes.cell_paths(parent))


def chains(section):
    lines = [line.split() for line in section.splitlines() if line.startswith("x")]
    return {words[0]: words for words in lines}


def test_loop_is_opened_at_the_cascode_collectors(subckts):
    lines = chains(probes.loop_section(subckts))
    ports = subckts["hyatune_core"]["ports"]
    main = dict(zip(ports, lines["xcore"][1:-1]))
    replica = dict(zip(ports, lines["xcore_r"][1:-1]))
    assert (main["ccp"], main["ccn"]) == ("colp_r", "coln_r")
    assert (main["colp"], main["coln"]) == ("colp", "coln")
    assert (replica["ccp"], replica["ccn"]) == ("ccp_r", "ccn_r")
    assert (replica["colp"], replica["coln"]) == ("colp_r", "coln_r")
    # each side of each chain keeps its own return to its own pair input
    assert (main["inpa"], main["inna"], main["inpb"], main["innb"]) == ("fap", "fan", "fbp", "fbn")
    assert replica["inpa"] == replica["fap"] == "fap_r"


def test_each_chain_has_its_own_bias_and_driver(subckts):
    lines = chains(probes.loop_section(subckts))
    assert lines["xbias"][1:-1] == ["vcc", "0", "ibias", "bdrv", "vcas", "vcasf"]
    assert lines["xbias_r"][1:-1] == ["vcc", "0", "ibias_r", "bdrv_r", "vcas_r", "vcasf_r"]
    assert lines["xdriver_r"][1:-1] == ["vcc", "0", "colp_r", "coln_r", "bdrv_r", "outp_r", "outn_r"]
    assert lines["xcb1_r"][-2:] == ["w=30u", "l=30u"]


def test_pair_gain_takes_the_p_side_of_both_pairs(subckts):
    section = probes.gm_section(subckts)
    terms = section.splitlines()[1].split("=", 1)[1].split("+")
    devices = sorted(term.strip().split(".")[3] for term in terms)
    assert devices == ["xqa1p", "xqa2p", "xqb1p", "xqb2p", "xqb3p", "xqb4p"]


def test_tails_are_summed_from_their_own_pair(subckts):
    lines = probes.tail_sum_section(subckts).splitlines()
    tail_a = next(line for line in lines if line.startswith("let tail_a"))
    tail_b = next(line for line in lines if line.startswith("let tail_b"))
    assert tail_a.count("[ie]") == 4 and "xqb" not in tail_a
    assert tail_b.count("[ie]") == 8 and "xqa" not in tail_b


def test_a_parent_without_a_core_is_refused(tmp_path):
    parent = tmp_path / "hyatune.sp"
    parent.write_text(PARENT.replace("hyatune_core\n", "hyatune_driver\n", 1))
    subckts = probes.read_subckts(probes.cell_paths(parent))
    with pytest.raises(SystemExit):
        probes.loop_section(subckts)
