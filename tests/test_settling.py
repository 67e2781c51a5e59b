import numpy as np
import pytest

import frames
from frames import CASES, EDGE

KNOWN = ["frame_nominal.json", "frame_worst_first.json", "frame_worst_last.json", "frame_10msps.json",
         "frame_history.json", "frame_history_late.json"]


@pytest.mark.parametrize("name", KNOWN)
def test_known_answers(tmp_path, script, name):
    spec = frames.case(name)
    data = frames.write(tmp_path / "frame.dat", frames.frame(spec))
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"])
    assert code == 0, errors
    for figure, value in spec["expect"].items():
        assert found[figure] == pytest.approx(value, abs=0.02), figure


def with_enables(spec, table):
    """Add read and flip enables: read rises after each slot's edge and flip follows it by that slot's preset."""
    time, vdd = table["time"], spec["vdd"]
    slot = 0.5e-6 / spec["clk_mhz"]
    start = (spec["sample_at_ns"] + spec["periods_to_slot0"] * 1e3 / spec["clk_mhz"]) * 1e-9
    lag = spec["read_delay_ns"] * 1e-9
    for index, preset in enumerate(spec["presets_ns"]):
        rise, fall = start + index * slot + lag, start + (index + 1) * slot + lag
        for name, begin in (("read", rise), ("flip", rise + preset * 1e-9)):
            table[f"{name}{index}"] = np.interp(time, [0, begin, begin + EDGE, fall, fall + EDGE, time[-1] + 1],
                                                [0, 0, vdd, vdd, 0, 0])
    return table


def test_preset_known_answer(tmp_path, script):
    spec = frames.case("frame_preset.json")
    data = frames.write(tmp_path / "frame.dat", with_enables(spec, frames.frame(spec)))
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"])
    assert code == 0, errors
    for figure, value in spec["expect"].items():
        assert found[figure] == pytest.approx(value, abs=0.02), figure
    for slot, preset in enumerate(spec["presets_ns"]):
        assert found[f"slot{slot}_preset_ns"] == pytest.approx(preset, abs=0.02)


def test_preset_needs_enables(tmp_path, script):
    spec = frames.case("frame_nominal.json")
    data = frames.write(tmp_path / "frame.dat", frames.frame(spec))
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"])
    assert code == 0, errors
    assert "preset_ns" not in found and "max_error_mv" in found


def test_flip_that_never_rises_fails(tmp_path, script):
    spec = frames.case("frame_preset.json")
    table = with_enables(spec, frames.frame(spec))
    table["flip4"] = np.zeros_like(table["time"])
    data = frames.write(tmp_path / "frame.dat", table)
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"])
    assert code != 0 and "flip4 does not rise in slot 4" in errors
    assert not found


def test_every_slot_printed(tmp_path, script):
    spec = frames.case("frame_nominal.json")
    data = frames.write(tmp_path / "frame.dat", frames.frame(spec))
    _, found, _ = script("settling.py", data, "--vdd", spec["vdd"])
    for slot, (level, error) in enumerate(zip(spec["levels"], spec["errors_mv"])):
        assert found[f"slot{slot}_v"] == pytest.approx(level + error * 1e-3, abs=2e-5)
        assert found[f"slot{slot}_error_mv"] == pytest.approx(error, abs=0.02)


def test_reads_signoff_environment(tmp_path, script):
    spec = frames.case("frame_nominal.json")
    frames.write(tmp_path / "frame.dat", frames.frame(spec))
    code, found, errors = script("settling.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert code == 0, errors
    assert found["max_error_mv"] == pytest.approx(3.5, abs=0.02)


def test_first_after_falling_edge_fails(tmp_path, script):
    spec = frames.case("frame_first_falling.json")
    data = frames.write(tmp_path / "frame.dat", frames.frame(spec))
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"])
    assert code != 0 and "falling" in errors
    assert "max_error_mv" not in found


def test_frame_cut_short_fails(tmp_path, script):
    spec = frames.case("frame_nominal.json")
    table = frames.frame(spec)
    keep = table["time"] < 2.8e-6
    data = frames.write(tmp_path / "frame.dat", {name: values[keep] for name, values in table.items()})
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"])
    assert code != 0 and "slot 7" in errors
    assert not found


@pytest.mark.parametrize("name, says", [("frame_garbled.dat", "not numeric"), ("frame_short_row.dat", "fields"),
                                        ("frame_no_first.dat", "no column first")])
def test_garbled_input_fails(script, name, says):
    code, found, errors = script("settling.py", CASES / name, "--vdd", 1.2)
    assert code != 0 and says in errors
    assert not found


def test_missing_input_fails(tmp_path, script):
    code, found, errors = script("settling.py", tmp_path / "frame.dat", "--vdd", 1.2)
    assert code != 0 and "cannot read" in errors
    code, found, errors = script("settling.py")
    assert code != 0 and not found


def test_missing_supply_fails(tmp_path, script):
    spec = frames.case("frame_nominal.json")
    data = frames.write(tmp_path / "frame.dat", frames.frame(spec))
    code, found, errors = script("settling.py", data)
    assert code != 0 and "SIGNOFF_VDD" in errors


def test_history_needs_repeated_levels(tmp_path, script):
    spec = frames.case("frame_nominal.json")
    data = frames.write(tmp_path / "frame.dat", frames.frame(spec))
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"])
    assert code == 0, errors
    assert "history_mv" not in found


@pytest.mark.parametrize("late, early", [(5, 1), (1, 5)])
def test_settle_time_takes_the_latest_slot(tmp_path, script, late, early):
    spec = frames.case("frame_nominal.json")
    spec["residuals_mv"] = [0.0] * 8
    spec["residuals_mv"][late] = 2.0
    spec["residuals_mv"][early] = -1.0
    data = frames.write(tmp_path / "frame.dat", frames.frame(spec))
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"])
    assert code == 0, errors

    # The residual of r mV decays linearly over 60 ns from 120 ns into the slot
    assert found[f"slot{late}_settle_time_ns"] == pytest.approx(120 + 60 * (1 - 1 / 4.0), abs=0.02)
    assert found[f"slot{early}_settle_time_ns"] == pytest.approx(120 + 60 * (1 - 1 / 2.0), abs=0.02)
    assert found["settle_time_ns"] == pytest.approx(165.0, abs=0.02)


def test_chosen_slots_of_a_short_waveform(tmp_path, script):
    spec = frames.case("frame_worst_last.json")
    table = frames.frame(spec)

    # Cut the waveform 20 ns after slot 2 ends, as the core bench stops
    period = 1e-6 / spec["clk_mhz"]
    end = (spec["sample_at_ns"] * 1e-9 + spec["periods_to_slot0"] * period + 1.5 * period + 20e-9)
    kept = table["time"] <= end
    data = frames.write(tmp_path / "core.dat", {name: values[kept] for name, values in table.items()})
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"], "--slots", "1,2")
    assert code == 0, errors
    assert found["max_error_mv"] == pytest.approx(3.0, abs=0.02)
    assert found["settle_error_mv"] == pytest.approx(0.4, abs=0.02)
    assert found["worst_error_slot"] == 2
    assert found["worst_settle_slot"] == 1
    assert "slot0_error_mv" not in found and "slot3_error_mv" not in found


@pytest.mark.parametrize("slots", ["8", "1,x"])
def test_wrong_slots_refused(tmp_path, script, slots):
    spec = frames.case("frame_nominal.json")
    data = frames.write(tmp_path / "frame.dat", frames.frame(spec))
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"], "--slots", slots)
    assert code == 2 and not found, errors


def test_sixteen_slot_known_answer(tmp_path, script):
    spec = frames.case("frame16_preset.json")
    data = frames.write(tmp_path / "frame16.dat", with_enables(spec, frames.frame(spec)))
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"], "--frame-slots", 16)
    assert code == 0, errors
    for figure, value in spec["expect"].items():
        assert found[figure] == pytest.approx(value, abs=0.02), figure
    for slot, preset in enumerate(spec["presets_ns"]):
        assert found[f"slot{slot}_preset_ns"] == pytest.approx(preset, abs=0.02)


def test_sixteen_slot_flip_that_never_rises_fails(tmp_path, script):
    spec = frames.case("frame16_preset.json")
    table = with_enables(spec, frames.frame(spec))
    table["flip14"] = np.zeros_like(table["time"])
    data = frames.write(tmp_path / "frame16.dat", table)
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"], "--frame-slots", 16)
    assert code != 0 and "flip14 does not rise in slot 14" in errors
    assert not found


def test_sixteen_slot_frame_cut_after_slot_seven_fails(tmp_path, script):
    spec = frames.case("frame16_preset.json")
    table = with_enables(spec, frames.frame(spec))
    period = 1e-6 / spec["clk_mhz"]
    end = spec["sample_at_ns"] * 1e-9 + spec["periods_to_slot0"] * period + 4.5 * period
    kept = table["time"] <= end
    data = frames.write(tmp_path / "frame16.dat", {name: values[kept] for name, values in table.items()})
    code, found, errors = script("settling.py", data, "--vdd", spec["vdd"], "--frame-slots", 16)
    assert code != 0 and "slot 15" in errors
    assert not found
