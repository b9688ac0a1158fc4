import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lock  # noqa: E402
import model  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_tt.svh"


@pytest.fixture
def parameters(tmp_path):
    copy = tmp_path / "model_tt.svh"
    shutil.copy(PARAMETERS, copy)
    return copy


def test_model_starts_from_the_given_vctrl(parameters):
    before = parameters.read_text()
    reference, feedback, start = model.model_step(parameters.parent, parameters, {}, 8, band=5, code=128,
                                                  step=0.0, vctrl=0.823, name="twin")
    assert start is None
    assert reference.size > 100 and feedback.size > 100
    assert ".preset_v(0.823)," in (parameters.parent / "twin.svh").read_text().splitlines()
    assert parameters.read_text() == before


def test_parameters_without_a_preset_level_fail(tmp_path):
    broken = tmp_path / "model_tt.svh"
    broken.write_text("\n".join(line for line in PARAMETERS.read_text().splitlines()
                                if not line.startswith(".preset_v")))
    with pytest.raises(lock.BenchError):
        model.model_step(tmp_path, broken, {}, 8, band=5, code=128, vctrl=0.823)


def test_model_moves_rise_toward_the_whole_step(parameters):
    moves = lock.model_moves({}, parameters, 5, 128, 0.823, inject=False)
    assert moves.size == lock.STEP_AFTER
    assert abs(moves[0]) < 0.05
    assert 0.7 < np.max(moves) < 1.6
    assert abs(moves[-1] - 1) < 0.2
