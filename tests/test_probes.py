# ------------------------------------------------------------------------------
# test_probes.py
# Generated loop break, tail, pair gain and VCE sections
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
xmirror GND itaila itailb                              toy_mirror
xcore   VCC GND vcas itaila itailb fap fan fbp fbn fap fan fbp fbn colp coln colp coln hyatune_core
xdriver VCC GND colp coln bdrv OUTP OUTN               hyatune_driver
xcb1    VCC GND cap_cmim w=30u l=30u                   ; bypass
.ends

.subckt toy_bias vcc gnd ibias bdrv vcas vcasf
xq1 ibias ibias 0 gnd npn13G2 Nx=1
.ends

.subckt toy_mirror gnd itaila itailb
xqa1 itaila ref ea1 gnd npn13G2 Nx=4
xra1 ea1 gnd gnd rppd w=4u l=2u
xqa2 itaila ref ea2 gnd npn13G2 Nx=4
xra2 ea2 gnd gnd rppd w=4u l=2u
xqb1 itailb ref eb1 gnd npn13G2 Nx=8
xrb1 gnd eb1 gnd rppd w=8u l=2u
xqr  ref ref er gnd npn13G2 Nx=1
xrr  er gnd gnd rppd w=1u l=2u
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


def test_tails_are_read_from_their_own_emitter_resistors(subckts):
    lines = probes.tail_sum_section(subckts).splitlines()
    tail_a = next(line for line in lines if line.startswith("let tail_a"))
    tail_b = next(line for line in lines if line.startswith("let tail_b"))
    assert tail_a.count("v(xdut.xmirror.ea") == 2 and "eb1" not in tail_a
    assert tail_b.count("v(xdut.xmirror.eb") == 1 and "ea1" not in tail_b
    # no device names: the extracted mirror and core carry none
    assert "@q." not in "\n".join(lines)


def test_each_resistor_size_has_its_replica(subckts):
    section = probes.tail_section(subckts)
    replicas = sorted(line.split()[-2:] for line in section.splitlines() if line.startswith("xreplica"))
    assert replicas == [["w=4u", "l=2u"], ["w=8u", "l=2u"]]
    wide = next(line.split()[0] for line in section.splitlines() if line.startswith("xreplica") and "w=8u" in line)
    tail_b = next(line for line in probes.tail_sum_section(subckts).splitlines() if line.startswith("let tail_b"))
    assert tail_b.split("*")[1].strip() == wide.replace("xreplica", "conductance")


def test_pair_gain_is_both_tails_over_two_thermal_voltages(subckts):
    section = probes.gm_section(subckts)
    assert "let gm_pair = (tail_a + tail_b) / (2 * v(thermal))" in section
    assert "[gm]" not in section


def test_parallel_devices_share_one_vce_probe(subckts):
    section = probes.vce_section(subckts)
    probes_found = [line for line in section.splitlines() if line.startswith("let vce_") and "vecmax" in line]
    assert len(probes_found) == len(set(probes_found))
    pair = next(line for line in section.splitlines() if "xqa1p" in line)
    assert "xqa2p" in pair and "xqa1n" not in pair
    assert "v(xdut.xcore.pcp) - v(xdut.itaila)" in section


def test_a_tail_without_an_emitter_resistor_is_refused(tmp_path):
    parent = tmp_path / "hyatune.sp"
    parent.write_text(PARENT.replace("xrb1 gnd eb1 gnd rppd w=8u l=2u\n", ""))
    subckts = probes.read_subckts(probes.cell_paths(parent))
    with pytest.raises(SystemExit):
        probes.tail_section(subckts)


def test_a_parent_without_a_core_is_refused(tmp_path):
    parent = tmp_path / "hyatune.sp"
    parent.write_text(PARENT.replace("hyatune_core\n", "hyatune_driver\n", 1))
    subckts = probes.read_subckts(probes.cell_paths(parent))
    with pytest.raises(SystemExit):
        probes.loop_section(subckts)
