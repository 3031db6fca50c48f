"""Tests of the bench measurements."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "analysis"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ideal code
def test_ideal_code_known_values():
    assert measure.ideal_code(0.0) == 16384
    assert measure.ideal_code(0.6) == 24576
    assert measure.ideal_code(-0.6) == 8192
    assert measure.ideal_code(73.2421875e-6) == 16385


def test_ideal_code_saturates():
    assert measure.ideal_code(-1.2) == 0
    assert measure.ideal_code(-1.3) == 0
    assert measure.ideal_code(1.2) == 32767
    assert measure.ideal_code(1.25) == 32767


def test_ideal_code_refuses_nan():
    with pytest.raises(measure.MeasureError):
        measure.ideal_code(float("nan"))


# ideal SAR code
def test_sar_code_at_zero_is_31():
    assert measure.ideal_sar_code(0.0) == 31


@pytest.mark.parametrize("n", [3, 17, 32, 50, 62])
def test_sar_code_beside_thresholds(n):
    below = (n + 0.3) * measure.COARSE_LSB - 1.2
    above = (n + 0.7) * measure.COARSE_LSB - 1.2
    assert measure.ideal_sar_code(below) == n - 1
    assert measure.ideal_sar_code(above) == n


def test_sar_code_limits():
    assert measure.ideal_sar_code(-1.2) == 0
    assert measure.ideal_sar_code(1.2) == 63


# worst error
def test_worst_error_in_both_orders():
    assert measure.worst_error([10, 20], [12, 15]) == 5
    assert measure.worst_error([20, 10], [15, 12]) == 5
    assert measure.worst_error([100, 7], [90, 30]) == 23
    assert measure.worst_error([7, 100], [30, 90]) == 23


def test_worst_error_refuses_mismatched_lists():
    with pytest.raises(measure.MeasureError):
        measure.worst_error([], [])
    with pytest.raises(measure.MeasureError):
        measure.worst_error([1, 2], [1])


# tables
def test_table_reads_columns():
    table = measure.read_table(os.path.join(CASES, "table_good.txt"), ["time", "valid"])
    assert table["valid"] == [0.0, 1.8, 0.0]
    assert measure.rising_edges(table, "valid", 0.9) == [1e-05]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"), ["time"])


def test_table_garbled_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "table_garbled.txt"), ["time", "valid"])


def test_table_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "table_good.txt"), ["time", "test_out"])


def test_value_outside_table_fails():
    table = measure.read_table(os.path.join(CASES, "table_good.txt"), ["time"])
    with pytest.raises(measure.MeasureError):
        measure.value_at(table, "valid", 1.0)


# logic levels and words
def test_logic_level_refuses_mid_rail():
    assert measure.logic_level(1.7, 1.8) == 1
    assert measure.logic_level(0.05, 1.8) == 0
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.9, 1.8)


def test_dout_word_bit_order():
    table = {"time": [0.0]}
    for bit in range(15):
        table[f"d{bit}"] = [1.8 if bit in (0, 14) else 0.0]
    assert measure.read_dout(table, 0.0, 1.8) == 16385


def test_sar_code_msb_first():
    period = 1.0
    times = [0.25 * i for i in range(40)]
    bits = {1: 0, 2: 1, 3: 1, 4: 1, 5: 1, 6: 1}
    table = {"time": times, "test_out": [1.8 * bits.get(int(t), 0) for t in times]}
    assert measure.read_sar_code(table, 0.0, period, 1.8) == 31


# run-time record
def test_rusage_segments():
    record = measure.read_rusage(os.path.join(CASES, "rusage_good.txt"))
    assert measure.per_segment(record) == [(5106, 0.5), (5100, 1.25)]


def test_rusage_incomplete_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_rusage(os.path.join(CASES, "rusage_cut.txt"))


# printed reports
def test_runtime_report_numbers_segments(capsys):
    measure.print_runtime(os.path.join(CASES, "rusage_good.txt"), first=3)
    assert capsys.readouterr().out.split("\n")[:4] == [
        "timepoints_3 = 5106", "cpu_s_3 = 0.5", "timepoints_4 = 5100", "cpu_s_4 = 1.2"]


def test_worst_result_error_in_both_orders():
    results = [(0.1, 100, 98), (0.2, 200, 207)]
    assert measure.worst_result_error(results) == 7
    assert measure.worst_result_error(results[::-1]) == 7


# chopper timing against phase 2
def phase_table(chop_times, period=10.0, cycles=100, x_high=(5.0, 9.0), edge=0.01):
    """x high in each period's second half, ch toggling at the given times, 1 V logic."""
    times, x, ch = [], [], []
    state = 0.0
    pending = sorted(chop_times)
    for cycle in range(cycles):
        start = cycle * period
        for offset in (0.0, x_high[0], x_high[0] + edge, x_high[1], x_high[1] + edge):
            time = start + offset
            while pending and pending[0] <= time:
                times.append(pending[0] - edge / 2)
                x.append(x[-1] if x else 0.0)
                ch.append(state)
                state = 1.0 - state
                times.append(pending[0] + edge / 2)
                x.append(x[-1])
                ch.append(state)
                pending.pop(0)
            times.append(time)
            x.append(1.0 if x_high[0] + edge <= offset <= x_high[1] else 0.0)
            ch.append(state)
    return {"time": times, "x": x, "ch": ch}


def test_chop_timing_known_margins():
    # the chopper changes 0.5 after x opens, every second period
    table = phase_table([20 * k + 9.505 for k in range(45)])
    changes, after, before = measure.chop_timing(table, 1.0)
    assert changes == 45
    assert after == pytest.approx(0.5, abs=0.02)
    assert before == pytest.approx(5.5, abs=0.02)


def test_chop_timing_change_with_x_closed_is_negative():
    # one change lands 1.0 after x closed, the rest 0.5 after it opened
    times = [20 * k + 9.505 for k in range(45)]
    times[10] = 20 * 10 + 6.0
    _, after, _ = measure.chop_timing(phase_table(times), 1.0)
    assert after == pytest.approx(-0.995, abs=0.02)


def test_chop_timing_worst_in_both_orders():
    early = [20 * k + 9.505 for k in range(45)]
    early[3] = 20 * 3 + 9.1
    late = list(early)
    late[3], late[40] = 20 * 3 + 9.505, 20 * 40 + 9.1
    assert measure.chop_timing(phase_table(early), 1.0)[1] == pytest.approx(0.09, abs=0.02)
    assert measure.chop_timing(phase_table(late), 1.0)[1] == pytest.approx(0.09, abs=0.02)


def test_chop_timing_refuses_a_still_chopper():
    with pytest.raises(measure.MeasureError):
        measure.chop_timing(phase_table([]), 1.0)


def test_chop_timing_refuses_missing_columns(tmp_path):
    path = tmp_path / "chop.txt"
    path.write_text(" time xcore.x\n 0 0\n 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "xcore.x", "xcore.ch"])


def test_chop_timing_skips_the_power_up_settling():
    table = phase_table([0.5] + [20 * k + 9.505 for k in range(45)])
    changes, after, _ = measure.chop_timing(table, 1.0)
    assert changes == 46
    assert after == pytest.approx(0.5, abs=0.02)


# leg timing against phase 2
def leg_table(legs, period=10.0, cycles=100, high=(5.0, 9.0), edge=0.01):
    """phase 2 high in each period's second half, each leg toggling at its own times, 1 V logic."""
    grid = set()
    for cycle in range(cycles):
        for offset in (0.0, high[0], high[0] + edge, high[1], high[1] + edge):
            grid.add(cycle * period + offset)
    for moves in legs.values():
        for move in moves:
            grid.update((move - edge / 2, move + edge / 2))
    times = sorted(grid)
    table = {"time": times,
             "ph2": [1.0 if high[0] + edge / 2 < time % period < high[1] + edge / 2 else 0.0 for time in times]}
    for name, moves in legs.items():
        table[name] = [sum(1 for move in moves if move < time) % 2 * 1.0 for time in times]
    return table


def test_leg_timing_known_margin():
    # every leg move lands 0.7 before phase 2 rises
    table = leg_table({"bit": [10 * k + 4.3 for k in range(1, 60)]})
    changes, margin = measure.leg_timing(table, 1.0, "ph2", ["bit"])
    assert changes == 59
    assert margin == pytest.approx(0.7, abs=0.02)


def test_leg_timing_move_inside_phase2_is_negative():
    times = [10 * k + 4.3 for k in range(1, 60)]
    times[20] = 10 * 21 + 6.0
    _, margin = measure.leg_timing(leg_table({"bit": times}), 1.0, "ph2", ["bit"])
    assert margin == pytest.approx(-0.995, abs=0.02)


def test_leg_timing_takes_the_worst_leg():
    table = leg_table({"bit": [10 * k + 4.3 for k in range(1, 60)],
                       "late": [10 * k + 1.0 for k in range(1, 60)] + [10 * 60 + 4.9]})
    changes, margin = measure.leg_timing(table, 1.0, "ph2", ["bit", "late"])
    assert changes == 119
    assert margin == pytest.approx(0.1, abs=0.02)


def test_leg_timing_skips_power_up():
    table = leg_table({"bit": [0.5] + [10 * k + 4.3 for k in range(1, 60)]})
    changes, margin = measure.leg_timing(table, 1.0, "ph2", ["bit"])
    assert changes == 59
    assert margin == pytest.approx(0.7, abs=0.02)


def test_leg_timing_refuses_still_legs():
    table = leg_table({"bit": [10 * k + 4.3 for k in range(1, 5)]})
    with pytest.raises(measure.MeasureError):
        measure.leg_timing(table, 1.0, "ph2", ["bit"])
