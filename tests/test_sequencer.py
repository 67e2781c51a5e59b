import subprocess

from conftest import ROOT, figures


def test_sequencer_testbench_passes():
    done = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    for name in ("sequencer_failures", "logic_failures", "failures", "unknown_outputs"):
        assert name in found, done.stdout
        assert found[name] == 0, done.stdout
