import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MULTIPLIER = re.compile(r"^(m|mult)\s*=", re.I)


def multiplied_instances(text):
    """Instance lines of our own lobrin_* subcircuits that carry m= or mult=.

    ngspice applies such a multiplier to a kit device inside only when the same deck also
    multiplies that kit device directly, so the block would differ from deck to deck.
    """
    found = []
    joined = re.sub(r"\n\+", " ", text)
    for number, line in enumerate(joined.splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or not words[0][0] in "xX":
            continue
        names = [k for k, word in enumerate(words) if word.lower().startswith("lobrin_")]
        if names and any(MULTIPLIER.match(word) for word in words[names[0] + 1:]):
            found.append((number, line.strip()))
    return found


def sources():
    for folder in ("circuits", "benches"):
        for path in sorted((ROOT / folder).iterdir()):
            if path.suffix in (".sp", ".py"):
                yield path


@pytest.mark.parametrize("path", list(sources()), ids=lambda path: f"{path.parent.name}/{path.name}")
def test_no_multiplier_on_our_own_subcircuits(path):
    assert multiplied_instances(path.read_text()) == []


def test_checker_finds_a_multiplied_block():
    text = "xbuf vdd vss vbp vbn vbp lobrin_bias_half m=2 $ twice\nXa a b c lobrin_x mult=4\n"
    assert [number for number, _ in multiplied_instances(text)] == [1, 2]


def test_checker_passes_kit_multipliers_and_parameters():
    text = ("XC1 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11\n"
            "xs1a vss d1n vss gn_a lobrin_cp_unit k=1\n"
            "* xbuf lobrin_bias_half m=2 in a comment\n")
    assert multiplied_instances(text) == []
