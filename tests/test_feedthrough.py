import copy

import numpy as np
import pytest

import frames
from frames import CASES

PAIRS = frames.case("feedthrough_pairs.json")
COLUMNS = ["time", "out", "clk", "first"]


def record(folder, *moves, name="feedthrough.dat"):
    """A steady frame and one stepped frame for each list of moves, one after another in one record."""
    tables = []
    for index, shift in enumerate([None, *moves]):
        spec = copy.deepcopy(PAIRS["held"])
        if shift is not None:
            spec["periods_to_slot0"] = PAIRS["stepped_periods_to_slot0"]
            spec["errors_mv"] = [error + move for error, move in zip(spec["errors_mv"], shift)]
        table = frames.frame(spec)
        table["time"] = table["time"] + index * PAIRS["frame_spacing_ns"] * 1e-9
        tables.append(table)
    joined = {column: np.concatenate([table[column] for table in tables]) for column in COLUMNS}
    return frames.write(folder / name, joined, COLUMNS)


@pytest.mark.parametrize("pair", PAIRS["cases"], ids=[pair["name"] for pair in PAIRS["cases"]])
def test_known_answers(tmp_path, script, pair):
    data = record(tmp_path, pair["moves_mv"])
    code, found, errors = script("feedthrough.py", data, "--frames", 2, "--vdd", 1.2)
    assert code == 0, errors
    for figure, value in pair["expect"].items():
        assert found[figure] == pytest.approx(value, abs=0.02), figure
    for slot, move in enumerate(pair["moves_mv"]):
        assert found[f"slot{slot}_move_mv"] == pytest.approx(move, abs=0.02)


def test_worst_of_both_directions(tmp_path, script):
    early, late = (pair["moves_mv"] for pair in PAIRS["cases"])
    for order in ([early, late], [late, early]):
        data = record(tmp_path, *order)
        code, found, errors = script("feedthrough.py", data, "--vdd", 1.2)
        assert code == 0, errors
        assert found["error_mv"] == pytest.approx(1.9, abs=0.02)
        assert found["worst_move_slot"] == 7
        assert found["slot1_move_mv"] == pytest.approx(-0.7, abs=0.02)
        assert found["slot6_move_mv"] == pytest.approx(0.4, abs=0.02)


def test_reads_signoff_environment(tmp_path, script):
    record(tmp_path, *(pair["moves_mv"] for pair in PAIRS["cases"]))
    code, found, errors = script("feedthrough.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert code == 0, errors
    assert found["error_mv"] == pytest.approx(1.9, abs=0.02)


def test_missing_frame_fails(tmp_path, script):
    data = record(tmp_path, PAIRS["cases"][0]["moves_mv"])
    code, found, errors = script("feedthrough.py", data, "--vdd", 1.2)
    assert code != 0 and "frame 2 is missing" in errors
    assert "error_mv" not in found


def test_missing_record_fails(tmp_path, script):
    code, found, errors = script("feedthrough.py", tmp_path / "absent.dat", "--vdd", 1.2)
    assert code != 0 and "cannot read" in errors
    code, found, errors = script("feedthrough.py", "--vdd", 1.2)
    assert code != 0 and "SIGNOFF_DIR" in errors


def test_garbled_record_fails(script):
    code, found, errors = script("feedthrough.py", CASES / "frame_garbled.dat", "--frames", 2, "--vdd", 1.2)
    assert code != 0 and "not numeric" in errors
    assert "error_mv" not in found


def runs(folder, *moves):
    """A steady run and one stepped run for each list of moves, each run one frame in a file of its own."""
    paths = []
    for index, shift in enumerate([None, *moves]):
        spec = copy.deepcopy(PAIRS["held"])
        if shift is not None:
            spec["errors_mv"] = [error + move for error, move in zip(spec["errors_mv"], shift)]
        paths.append(frames.write(folder / f"run{index}.dat", frames.frame(spec), COLUMNS))
    return paths


def test_separate_runs_in_both_orders(tmp_path, script):
    early, late = (pair["moves_mv"] for pair in PAIRS["cases"])
    for order in ([early, late], [late, early]):
        code, found, errors = script("feedthrough.py", *runs(tmp_path, *order), "--vdd", 1.2)
        assert code == 0, errors
        assert found["error_mv"] == pytest.approx(1.9, abs=0.02)
        assert found["worst_move_slot"] == 7
        assert found["slot1_move_mv"] == pytest.approx(-0.7, abs=0.02)


def test_separate_run_without_first_fails(tmp_path, script):
    paths = runs(tmp_path, PAIRS["cases"][0]["moves_mv"])
    code, found, errors = script("feedthrough.py", *paths, CASES / "frame_no_first.dat", "--vdd", 1.2)
    assert code != 0 and "no column first" in errors
    assert "error_mv" not in found
