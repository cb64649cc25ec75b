import subprocess
import sys

import pytest

from bench.ngspice import SimulationError, supervise


def test_a_child_that_ends_gives_its_exit_code_and_its_own_cpu():
    process = subprocess.Popen([sys.executable, "-c", "sum(range(3_000_000)); raise SystemExit(3)"])
    code, cpu = supervise(process, 1, "child")
    assert code == 3
    assert 0 < cpu < 30


def test_a_child_past_its_time_is_killed_and_fails():
    process = subprocess.Popen(["sleep", "30"])
    with pytest.raises(SimulationError, match="ran past"):
        supervise(process, 0.005, "sleeper")
    assert process.returncode == -9


def test_a_group_past_its_time_is_killed_with_its_children(tmp_path):
    marker = tmp_path / "grandchild.pid"
    process = subprocess.Popen(["sh", "-c", f"sleep 30 & echo $! > {marker}; wait"], start_new_session=True)
    with pytest.raises(SimulationError):
        supervise(process, 0.01, "group", group=True)
    grandchild = int(marker.read_text())
    # the grandchild was in the killed group: it is gone or a zombie waiting for init
    state = subprocess.run(["ps", "-o", "stat=", "-p", str(grandchild)], capture_output=True, text=True).stdout
    assert state.strip() in ("", "Z")
