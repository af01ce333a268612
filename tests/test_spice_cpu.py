# ==============================================================================
# test_spice_cpu.py  a run's own CPU seconds, exit code and time-out
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

BURN = "import time\nt = time.process_time()\nwhile time.process_time() - t < {s}: pass\n"


def child(seconds, code=0):
    return subprocess.Popen([sys.executable, "-c", BURN.format(s=seconds) + f"raise SystemExit({code})"])


def test_a_child_burning_cpu_is_counted_near_its_own_seconds():
    rc, used = spice.wait_cpu(child(0.4), 30)
    assert rc == 0 and 0.3 < used < 0.8                      # a factor of 2 either way is caught


def test_two_children_are_told_apart_in_either_order():
    a, b = child(0.2), child(0.6)
    (_, ua), (_, ub) = spice.wait_cpu(a, 30), spice.wait_cpu(b, 30)
    assert ua < ub
    b, a = child(0.6), child(0.2)
    (_, ub), (_, ua) = spice.wait_cpu(b, 30), spice.wait_cpu(a, 30)
    assert ua < ub


def test_the_exit_code_is_the_childs():
    rc, _ = spice.wait_cpu(child(0.0, code=3), 30)
    assert rc == 3


def test_a_child_past_its_time_out_is_killed_and_raises():
    with pytest.raises(subprocess.TimeoutExpired):
        spice.wait_cpu(subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"]), 0.5)
