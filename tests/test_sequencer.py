import subprocess

import pytest

from conftest import ROOT, figures


@pytest.mark.parametrize("target", ["logic", "logic16"])
def test_sequencer_testbench_passes(target):
    done = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    for name in ("sequencer_failures", "logic_failures", "failures", "unknown_outputs"):
        assert name in found, done.stdout
        assert found[name] == 0, done.stdout


def test_logic_bench_refuses_other_slot_counts(tmp_path):
    done = subprocess.run([str(ROOT / "scripts/logic_bench.sh"), "--slots", "12", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures" not in figures(done.stdout)
