import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spectrum  # noqa: E402
from slots import MeasureError  # noqa: E402

FRAMES = 1024
CENTER_V = 0.55
AMPLITUDE_V = 0.39
CYCLES = [37, 101, 163, 229, 283, 337, 401, 467]


def tone(cycles, amplitude=AMPLITUDE_V, frames=FRAMES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(frames) / frames)


def spur(cycles, dbc, frames=FRAMES):
    """A spur at a level below the carrier, with a phase of its own."""
    amplitude = AMPLITUDE_V * 10 ** (-dbc / 20)
    return amplitude * np.cos(2 * np.pi * cycles * np.arange(frames) / frames + 0.7)


def record(path, columns, period_ns=3200.0, names=None):
    """Write a record as the testbench does: a header, then one line per frame."""
    names = names or [f"ch{channel}" for channel in range(len(columns))]
    lines = [f"# frame_period_ns {period_ns:.3f} columns {' '.join(names)}"]
    lines += [" ".join(f"{value:.12f}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def channels(frames=FRAMES, **extra):
    """Eight clean tones, plus any extra signal given by channel name (ch2=...)."""
    columns = [CENTER_V + tone(cycles, frames=frames) for cycles in CYCLES]
    for name, signal in extra.items():
        columns[int(name[2:])] += signal
    return columns


@pytest.mark.parametrize("cycles, harmonic_bin", [(37, 111), (301, 121)], ids=["direct", "folded"])
def test_third_harmonic(cycles, harmonic_bin):
    signal = CENTER_V + tone(cycles) + spur(3 * cycles, 60)
    sfdr, carrier, worst = spectrum.sfdr_db(signal)
    assert sfdr == pytest.approx(60, abs=0.1)
    assert (carrier, worst) == (cycles, harmonic_bin)


def test_spur_off_the_harmonics():
    sfdr, carrier, worst = spectrum.sfdr_db(tone(101) + spur(250, 72) + spur(303, 90))
    assert sfdr == pytest.approx(72, abs=0.1)
    assert (carrier, worst) == (101, 250)


def test_spur_at_nyquist():
    # The Nyquist bin holds a square wave, whose mean square is its amplitude squared
    nyquist = AMPLITUDE_V / np.sqrt(2) * 10 ** -3.5 * (-1.0) ** np.arange(FRAMES)
    sfdr, carrier, worst = spectrum.sfdr_db(tone(101) + nyquist)
    assert sfdr == pytest.approx(70, abs=0.1)
    assert (carrier, worst) == (101, FRAMES // 2)


@pytest.mark.parametrize("spur_bin", [60, 400], ids=["spur_below", "spur_above"])
@pytest.mark.parametrize("harmonic_dbc, spur_dbc", [(70, 64), (64, 70)], ids=["spur_larger", "harmonic_larger"])
def test_largest_spur_in_both_orders(spur_bin, harmonic_dbc, spur_dbc):
    sfdr, carrier, worst = spectrum.sfdr_db(tone(37) + spur(111, harmonic_dbc) + spur(spur_bin, spur_dbc))
    assert sfdr == pytest.approx(64, abs=0.1)
    assert worst == (spur_bin if spur_dbc < harmonic_dbc else 111)


def test_clean_record_reads_the_floor(tmp_path, script):
    sfdr, carrier, worst = spectrum.sfdr_db(CENTER_V + tone(101))
    assert sfdr == spectrum.SFDR_CAP_DB == pytest.approx(200)
    code, found, errors = script("spectrum.py", record(tmp_path / "record.dat", channels()))
    assert code == 0, errors
    for channel in range(8):
        assert found[f"sfdr_ch{channel}_db"] == pytest.approx(200, abs=0.01)


@pytest.mark.parametrize("cycles", [100.5, 100.3, 100.02])
def test_leaking_tone_is_refused(tmp_path, script, cycles):
    with pytest.raises(MeasureError, match="not coherent"):
        spectrum.sfdr_db(tone(cycles))
    columns = channels()
    columns[3] = CENTER_V + tone(cycles)
    code, found, errors = script("spectrum.py", record(tmp_path / "record.dat", columns))
    assert code != 0 and "ch3" in errors and "not coherent" in errors
    assert not found


def test_record_without_a_carrier_is_refused(tmp_path):
    noise = np.random.default_rng(7).normal(0, 0.01, FRAMES)
    with pytest.raises(MeasureError, match="no clear carrier"):
        spectrum.sfdr_db(CENTER_V + noise)
    with pytest.raises(MeasureError, match="no tone"):
        spectrum.sfdr_db(np.full(FRAMES, CENTER_V))


def test_command_line_known_answers(tmp_path, script):
    data = record(tmp_path / "record.dat", channels(ch2=spur(3 * CYCLES[2], 55), ch5=spur(250, 65)))
    code, found, errors = script("spectrum.py", data)
    assert code == 0, errors
    assert found["sfdr_ch2_db"] == pytest.approx(55, abs=0.1)
    assert found["spur_ch2_bin"] == 3 * CYCLES[2]
    assert found["sfdr_ch5_db"] == pytest.approx(65, abs=0.1)
    assert found["spur_ch5_bin"] == 250
    assert [found[f"carrier_ch{channel}_bin"] for channel in range(8)] == CYCLES


@pytest.mark.parametrize("low, high", [(2, 5), (5, 2)])
def test_worst_channel_in_both_orders(tmp_path, script, low, high):
    data = record(tmp_path / "record.dat", channels(**{f"ch{low}": spur(250, 55), f"ch{high}": spur(250, 65)}))
    code, found, errors = script("spectrum.py", data)
    assert code == 0, errors
    assert found["sfdr_min_db"] == pytest.approx(55, abs=0.1)
    assert found["worst_sfdr_channel"] == low


def test_missing_record_fails(tmp_path, script):
    code, found, errors = script("spectrum.py", tmp_path / "absent.dat")
    assert code != 0 and "cannot read" in errors
    assert not found


def garble(path, line, text):
    lines = path.read_text().split("\n")
    lines[line] = text
    path.write_text("\n".join(lines))
    return path


@pytest.mark.parametrize("line, text, message", [
    (40, "0.55 0.55 0.55 0.55 abc 0.55 0.55 0.55", "line 41 is not numeric"),
    (40, "0.55 0.55 0.55 0.55 0.55 0.55 0.55", "line 41 has 7 fields, not 8"),
    (40, "0.55 0.55 0.55 0.55 0.55 0.55 0.55 0.55 0.55", "line 41 has 9 fields, not 8"),
    (40, "0.55 0.55 0.55 nan 0.55 0.55 0.55 0.55", "line 41 holds a value that is not finite"),
    (0, "ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7", "does not begin with"),
    (0, "# frame_period_ns 3.2us columns ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7", "is not a number"),
], ids=["not_numeric", "short_line", "long_line", "not_finite", "no_header", "bad_period"])
def test_garbled_record_fails(tmp_path, script, line, text, message):
    data = garble(record(tmp_path / "record.dat", channels()), line, text)
    code, found, errors = script("spectrum.py", data)
    assert code != 0 and message in errors
    assert not found


def test_wrong_column_count_fails(tmp_path, script):
    data = record(tmp_path / "record.dat", channels()[:7])
    code, found, errors = script("spectrum.py", data)
    assert code != 0 and "names columns ch0 ch1 ch2 ch3 ch4 ch5 ch6, not" in errors
    assert not found


def test_short_record_fails(tmp_path, script):
    frames = spectrum.MIN_FRAMES - 1
    data = record(tmp_path / "record.dat", channels(frames=frames))
    code, found, errors = script("spectrum.py", data)
    assert code != 0 and f"holds {frames} frames" in errors
    assert not found
    with pytest.raises(MeasureError, match="too few"):
        spectrum.sfdr_db(tone(7, frames=frames))
