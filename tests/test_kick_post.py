import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import kick_post  # noqa: E402
import measure  # noqa: E402

F0 = 1e9
PULSE = kick_post.PULSE


def run(step=0.0, frequency_step=0.0, current=0.0, width=0.5e-9, stop=90e-9):
    """A ring wave with a phase step (s) and a frequency step (Hz) from the pulse on, and the pump current."""
    time = np.arange(0, stop, 2e-12)
    after = np.clip(time - PULSE, 0, None)
    phase = F0 * time + F0 * step * (time > PULSE + 1e-9) + frequency_step * after
    a = np.cos(2 * np.pi * phase)
    i = np.where((time > PULSE) & (time < PULSE + width), -current, 0.0)
    return time, {"a": a, "i": i, "vctrl": np.full_like(time, 0.8), "vbp": np.full_like(time, 0.8)}


def edges(pair):
    time, wave = pair
    return time, wave, measure.crossings(time, wave["a"], 0.0, "fall")


def expected_zeta(step, frequency_step, width):
    return step * F0 / (2 * np.sqrt(frequency_step * width * kick_post.RATIO))


def test_known_kick_and_damping():
    result = kick_post.kick(edges(run()), edges(run(step=100e-12, frequency_step=0.5e6, current=20e-6)))
    assert result["kick_ps"] == pytest.approx(100, abs=1)
    assert result["freq_step_mhz"] == pytest.approx(0.5, rel=0.03)
    assert result["pulse_ps"] == pytest.approx(500, rel=0.02)
    assert result["zeta"] == pytest.approx(expected_zeta(100e-12, 0.5e6, 0.5e-9), rel=0.05)


def test_larger_kick_gives_proportionally_more_damping():
    small = kick_post.kick(edges(run()), edges(run(step=50e-12, frequency_step=0.5e6, current=20e-6)))
    large = kick_post.kick(edges(run()), edges(run(step=100e-12, frequency_step=0.5e6, current=20e-6)))
    assert large["zeta"] / small["zeta"] == pytest.approx(2, rel=0.05)


def test_swapped_runs_fail_on_the_integral_sign():
    with pytest.raises(measure.MeasureError):
        kick_post.kick(edges(run(step=100e-12, frequency_step=0.5e6, current=20e-6)), edges(run()))


def test_wrong_way_kick_reads_negative():
    result = kick_post.kick(edges(run()), edges(run(step=-80e-12, frequency_step=0.5e6, current=20e-6)))
    assert result["kick_ps"] == pytest.approx(-80, abs=1)
    assert result["zeta"] < 0


def test_runs_that_differ_before_the_pulse_fail():
    time, wave = run()
    shifted = (time, dict(wave, a=np.cos(2 * np.pi * F0 * (time + 5e-12))))
    with pytest.raises(measure.MeasureError):
        kick_post.kick(edges(run()), edges(shifted))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        kick_post.ring_edges(tmp_path / "kick_ref.txt")
    garbled = tmp_path / "kick_pulse.txt"
    garbled.write_text("0 1 2\nfoo bar\n")
    with pytest.raises(measure.MeasureError):
        kick_post.ring_edges(garbled)
