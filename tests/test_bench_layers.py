"""The model bench stands below the lock bench: it imports what both use from the corner module,
never the lock bench itself."""
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def loaded_after(module):
    script = f"import sys; sys.path.insert(0, {str(BENCHES)!r}); import {module}; print(' '.join(sys.modules))"
    return subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True).stdout.split()


def test_model_does_not_load_the_lock_bench():
    loaded = loaded_after("model")
    assert "corner" in loaded
    assert "lock" not in loaded


def test_lock_bench_loads_the_model():
    assert "model" in loaded_after("lock")
