import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from corner import BenchError  # noqa: E402

SETS = sorted((ROOT / "tests" / "cases").glob("model_*.svh"))
AGREEMENT_PS = 20.0         # detector zero against push zero, at 1 GHz

# sets whose zeros miss for a known reason; a listed set that agrees fails, so the list is emptied
LISTED_MISSES = {
    "model_ss": "the circuit's detector flips 37.6 ps after the push zero at the ss lock point (band 6, 0.753 V), "
                "against 13.9 at tt and -1.6 at ff",
}


def marked(path):
    reason = LISTED_MISSES.get(path.stem)
    return pytest.param(path, id=path.stem, marks=[pytest.mark.xfail(strict=True, reason=reason)] if reason else [])


def zero_gap_ps(params):
    """Detector zero less push zero in ps at 1 GHz, within half a period."""
    return measure.wrap(params["det_zero_cycles"] - params["push_zero_cycles"], 1.0) * 1e3


def test_a_fitted_set_is_present():
    assert SETS, "no fitted model set in tests/cases"


@pytest.mark.parametrize("path", [marked(path) for path in SETS])
def test_detector_zero_on_the_push_zero(path):
    params = model.read_parameters(path.read_text(), path.name)
    missing = [name for name in ("det_zero_cycles", "push_zero_cycles") if name not in params]
    assert not missing, f"{path.name} lacks {', '.join(missing)}"
    assert abs(zero_gap_ps(params)) <= AGREEMENT_PS, f"{path.name}: the zeros are {zero_gap_ps(params):.1f} ps apart"


def test_zero_gap_both_ways_and_across_the_fold():
    assert zero_gap_ps({"det_zero_cycles": 0.16, "push_zero_cycles": 0.13}) == pytest.approx(30.0)
    assert zero_gap_ps({"det_zero_cycles": 0.13, "push_zero_cycles": 0.16}) == pytest.approx(-30.0)
    assert zero_gap_ps({"det_zero_cycles": 0.995, "push_zero_cycles": 0.005}) == pytest.approx(-10.0)


def test_parameter_sets_read_back():
    params = {name: float(k + 1) / 7 for k, name in enumerate(model.PARAMETER_ORDER)}
    found = model.read_parameters(model.parameter_text(params, "a set"))
    assert found == pytest.approx(params, rel=1e-8)


@pytest.mark.parametrize("text", [".det_zero_cycles(0.15),\n.push_zero_cycles(0.1x)\n",
                                  ".det_zero_cycles(0.15),\n.det_zero_cycles(0.16)\n",
                                  ".det_zero_cycles(0.15),\npush_zero_cycles = 0.1\n",
                                  ".det_zero_cycles(nan)\n"])
def test_garbled_sets_fail(text):
    with pytest.raises(BenchError):
        model.read_parameters(text)
