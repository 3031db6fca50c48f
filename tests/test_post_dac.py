"""Tests of the DAC level measurement."""
import os
import subprocess
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import measure  # noqa: E402
import post_dac  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 0.0375


def ideal_levels():
    return [-1.2 + STEP * level for level in range(post_dac.LEVELS)]


def write_levels(path, values):
    with open(path, "w") as handle:
        handle.write("level vdiff\n")
        for level, value in enumerate(values):
            handle.write(f"{level} {value:.12e}\n")


# fit
def test_ideal_levels_have_no_error():
    step, offset, errors = post_dac.level_errors(ideal_levels())
    assert step == pytest.approx(STEP)
    assert offset == pytest.approx(-1.2)
    assert max(abs(error) for error in errors) < 1e-9


def test_gain_and_offset_are_removed():
    values = [0.97 * value + 0.01 for value in ideal_levels()]
    step, _, errors = post_dac.level_errors(values)
    assert step == pytest.approx(0.97 * STEP)
    assert max(abs(error) for error in errors) < 1e-9


def test_quarter_step_at_one_level():
    # A quarter step is 128 LSB. The fit takes 1/65 of it and the slope
    # (10 - 32)^2 / 22880 of it, which leaves 123.3 LSB at level 10.
    values = ideal_levels()
    values[10] += STEP / 4
    _, _, errors = post_dac.level_errors(values)
    assert post_dac.worst_level(errors) == (10, pytest.approx(123.32, abs=0.1))
    values[10] -= STEP / 2
    _, _, errors = post_dac.level_errors(values)
    assert post_dac.worst_level(errors) == (10, pytest.approx(-123.32, abs=0.1))


def test_worst_level_in_both_orders():
    values = ideal_levels()
    values[5] += 0.1 * STEP
    values[50] -= 0.2 * STEP
    assert post_dac.worst_level(post_dac.level_errors(values)[2])[0] == 50
    values = ideal_levels()
    values[5] -= 0.2 * STEP
    values[50] += 0.1 * STEP
    assert post_dac.worst_level(post_dac.level_errors(values)[2])[0] == 5


def test_falling_levels_fail():
    with pytest.raises(measure.MeasureError):
        post_dac.level_errors(ideal_levels()[::-1])


# level table
def test_level_table_reads_back(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, ideal_levels())
    assert post_dac.read_levels(str(path)) == pytest.approx(ideal_levels())


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_dac.read_levels(str(tmp_path / "levels.txt"))


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        post_dac.read_levels(os.path.join(CASES, "dac_levels_garbled.txt"))


def test_short_table_fails(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, ideal_levels()[:64])
    with pytest.raises(measure.MeasureError):
        post_dac.read_levels(str(path))


def test_nan_level_fails(tmp_path):
    path = tmp_path / "levels.txt"
    values = ideal_levels()
    values[7] = float("nan")
    write_levels(path, values)
    with pytest.raises(measure.MeasureError):
        post_dac.read_levels(str(path))


# whole script
def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "post_dac.py")], env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    values = ideal_levels()
    values[40] += STEP / 4
    write_levels(tmp_path / "levels.txt", values)
    with open(os.path.join(CASES, "rusage_good.txt")) as source:
        (tmp_path / "rusage.txt").write_text(source.read())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "worst_level = 40" in lines
    assert "level_error_lsb = 125.662" in lines
    assert "timepoints_1 = 5106" in lines


def test_script_fails_without_levels(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "post_dac" in result.stderr
