"""Tests of the DAC level and unit capacitance measurements."""
import os
import subprocess
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "analysis"))
sys.path.insert(0, BENCHES)
import measure  # noqa: E402
import model_params  # noqa: E402
import post_dac  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = os.path.join(os.path.dirname(__file__), "..", "cells")
STEP = 0.0375
UNIT = 200e-15
WIRING = 5e-15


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


# extracted netlist
def dac_ports():
    with open(os.path.join(CELLS, "dac.spice")) as handle:
        text = handle.read()
    return model_params.read_subckts(text)["dac"][0]


def extracted_netlist(units=None, wiring=None):
    """a flat dac with 64 units a side and 36 shorted dummies, wiring WIRING a unit"""
    units = dict(post_dac.UNITS, **(units or {}))
    lines = [".subckt dac " + " ".join(dac_ports())]
    for side, top, prefix in post_dac.SIDES:
        for net, count in units.items():
            lines += [f"X{side}{net}_{index} {top} {prefix}{net} sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
                      for index in range(count)]
            lines.append(f"C{side}{net} {prefix}{net} {top} {count * WIRING:.6e}")
        lines += [f"Xd{side}{index} vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" for index in range(36)]
        lines.append(f"C{side}vss {top} vss 2.9e-13")
    for first, second, value in wiring or []:
        lines.append(f"Cextra{len(lines)} {first} {second} {value:.6e}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def unit_capacitances(netlist):
    return post_dac.unit_capacitances(post_dac.dac_elements(netlist), UNIT)


def test_equal_units_have_no_segment_error():
    units = unit_capacitances(extracted_netlist())
    assert set(units) == {(side, net) for side in "pn" for net in post_dac.UNITS}
    assert all(value == pytest.approx(UNIT + WIRING) for value in units.values())
    assert post_dac.segment_gain_error(units) == pytest.approx(0.0, abs=1e-9)


def test_wiring_on_one_unit_group():
    # 0.34 fF more on the single unit of group 0: the mean of the ten values is
    # 205.034 fF, so the spread is 0.34 / 205.034 = 0.1658 %.
    units = unit_capacitances(extracted_netlist(wiring=[("tp", "bp0", 0.34e-15)]))
    assert units[("p", "0")] == pytest.approx(205.34e-15)
    assert units[("n", "0")] == pytest.approx(205e-15)
    assert post_dac.segment_gain_error(units) == pytest.approx(0.16583, abs=1e-4)


def test_wiring_is_shared_by_the_units_of_a_net():
    units = unit_capacitances(extracted_netlist(wiring=[("bnu4", "tn", 0.8e-15)]))
    assert units[("n", "u4")] == pytest.approx(205.1e-15)
    assert post_dac.segment_gain_error(units) == pytest.approx(0.1 / 205.01 * 100, abs=1e-4)


def test_extra_unit_is_left_out_of_the_segment_error():
    units = unit_capacitances(extracted_netlist(wiring=[("tn", "bn6", 1e-15)]))
    assert units[("n", "6")] == pytest.approx(206e-15)
    assert post_dac.segment_gain_error(units) == pytest.approx(0.0, abs=1e-9)


def test_wiring_to_other_nets_is_not_counted():
    units = unit_capacitances(extracted_netlist(wiring=[("tp", "vcm", 1e-15), ("bp0", "bp1", 1e-15)]))
    assert units[("p", "0")] == pytest.approx(UNIT + WIRING)


def test_element_short_of_a_unit_fails():
    with pytest.raises(measure.MeasureError):
        unit_capacitances(extracted_netlist(units={"u3": 7}))


def test_reversed_unit_fails():
    with pytest.raises(measure.MeasureError):
        unit_capacitances(extracted_netlist().replace("Xp0_0 tp bp0", "Xp0_0 bp0 tp"))


def test_netlist_without_dac_fails():
    with pytest.raises(measure.MeasureError):
        post_dac.dac_elements(".subckt comparator a b\n.ends\n")


def test_garbled_netlist_fails():
    with open(os.path.join(CASES, "dac_netlist_garbled.spice")) as handle:
        text = handle.read()
    with pytest.raises(measure.MeasureError):
        post_dac.dac_elements(text)


# unit capacitance
def test_unit_reads_back(tmp_path):
    path = tmp_path / "unit_mim.txt"
    path.write_text("unit_mim = 2.060450000e-13\n")
    assert post_dac.read_unit(str(path)) == pytest.approx(206.045e-15)


def test_missing_unit_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_dac.read_unit(str(tmp_path / "unit_mim.txt"))


def test_garbled_unit_fails():
    with pytest.raises(measure.MeasureError):
        post_dac.read_unit(os.path.join(CASES, "dac_unit_garbled.txt"))


def test_zero_unit_fails(tmp_path):
    path = tmp_path / "unit_mim.txt"
    path.write_text("unit_mim = 0.000000000e+00\n")
    with pytest.raises(measure.MeasureError):
        post_dac.read_unit(str(path))


# whole script
def run_post(folder, netlist=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, os.path.join(BENCHES, "post_dac.py")], env=environment,
                          capture_output=True, text=True)


def write_run(folder, netlist_text, unit=True):
    values = ideal_levels()
    values[40] += STEP / 4
    write_levels(folder / "levels.txt", values)
    with open(os.path.join(CASES, "rusage_good.txt")) as source:
        (folder / "rusage.txt").write_text(source.read())
    if unit:
        (folder / "unit_mim.txt").write_text(f"unit_mim = {UNIT:.9e}\n")
    (folder / "cells.spice").write_text(netlist_text)
    return folder / "cells.spice"


def test_script_prints_the_figures(tmp_path):
    netlist = write_run(tmp_path, extracted_netlist(wiring=[("tp", "bp0", 0.34e-15)]))
    result = run_post(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "worst_level = 40" in lines
    assert "level_error_lsb = 125.662" in lines
    assert "timepoints_1 = 5106" in lines
    assert "p_u0_unit_ff = 205.0000" in lines
    assert "p_upper_unit_ff = 205.0000" in lines
    assert "p_group0_unit_ff = 205.3400" in lines
    assert "n_group0_unit_ff = 205.0000" in lines
    assert "n_extra_unit_ff = 205.0000" in lines
    assert "segment_gain_error_pct = 0.16583" in lines


def test_script_fails_without_levels(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "post_dac" in result.stderr


def test_script_fails_without_netlist(tmp_path):
    write_run(tmp_path, extracted_netlist())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


def test_script_fails_without_unit(tmp_path):
    netlist = write_run(tmp_path, extracted_netlist(), unit=False)
    result = run_post(tmp_path, netlist)
    assert result.returncode != 0
    assert "unit_mim" in result.stderr
