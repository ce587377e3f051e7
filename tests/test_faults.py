# ------------------------------------------------------------------------------
# test_faults.py
# The planted latch fault still fits the parent netlist
# ------------------------------------------------------------------------------

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
LATCH = ROOT / "tests" / "faults" / "latch.patch"


def hunks(text):
    """Target file, and the old and new lines of each hunk."""
    target = re.search(r"^\+\+\+ b/(\S+)", text, re.M).group(1)
    found = []
    for body in re.split(r"^@@[^\n]*@@\n", text, flags=re.M)[1:]:
        old, new = [], []
        for line in body.splitlines():
            if line.startswith("-") and not line.startswith("---"):
                old.append(line[1:])
            elif line.startswith("+") and not line.startswith("+++"):
                new.append(line[1:])
            elif line.startswith(" "):
                old.append(line[1:])
                new.append(line[1:])
        found.append((old, new))
    return target, found


def test_latch_patch_says_it_is_a_deliberate_bug():
    assert LATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_latch_patch_applies_to_the_parent():
    target, found = hunks(LATCH.read_text())
    lines = (ROOT / target).read_text().splitlines()
    for old, new in found:
        assert old != new
        starts = [i for i in range(len(lines) - len(old) + 1) if lines[i:i + len(old)] == old]
        assert len(starts) == 1, f"hunk does not match {target} exactly once"


def test_latch_patch_crosses_the_returns():
    _, found = hunks(LATCH.read_text())
    changed = [line for old, new in found for line in new if line not in old]
    assert len(changed) == 1 and changed[0].split()[0] == "xcore"
    words = changed[0].split()
    # pair inputs inpa, inna, inpb, innb take the opposite side's follower
    assert words[6:10] == ["fan", "fap", "fbn", "fbp"]
