"""Tests of the real-number model, its runs and its parameter script."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import convert  # noqa: E402
import loop_constants  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
import records  # noqa: E402
import sine  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
LSB = 2 * measure.FULL_SCALE / measure.CODES


def built():
    if not model_run.BINARY.exists():
        pytest.fail(f"{model_run.BINARY} is missing; run make first")


def with_changes(tmp_path, changes):
    """The ideal parameter file with some values replaced."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        name = line.split()[0] if line.strip() and not line.startswith("#") else None
        lines.append(f"{name} {changes[name]}" if name in changes else line)
    path = tmp_path / "changed.params"
    path.write_text("\n".join(lines) + "\n")
    return path


# Conversions with ideal parameters
def test_ideal_model_meets_the_ideal_code(tmp_path):
    built()
    inputs = [-1.1 + 0.0997 * step for step in range(23)]
    rows = model_run.dc(tmp_path, "ideal", None, inputs, noise=False)
    errors = [row[1] - measure.ideal_code(vin) for vin, row in zip(inputs, rows)]
    print(f"ideal model: worst error {max(map(abs, errors))} LSB over {len(inputs)} inputs")
    assert max(map(abs, errors)) <= 2


def test_parameter_file_reads_back(tmp_path):
    built()
    inputs = [-0.5123, 0.0207, 0.7771]
    without = model_run.dc(tmp_path, "without", None, inputs, noise=False)
    read = model_run.dc(tmp_path, "read", IDEAL, inputs, noise=False)
    print(f"codes without a file {[row[1] for row in without]}, with the ideal file {[row[1] for row in read]}")
    assert [row[1] for row in read] == [row[1] for row in without]


def normalised_loop(u, feedback):
    """Fine result of the ideal second-order loop with the second integrator's feedback given."""
    count, _, _ = loop_constants.run_loop([u], feedback)
    figures = loop_constants.derive()
    return int(loop_constants.fine_code(count, figures["mult"], figures["offset"])[0])


def test_feedback_capacitor_moves_the_fine_result(tmp_path):
    built()
    # x = 40.49 rounds to k = 40, u = 0.245 of the half-width. Cfb four thirds too large
    # makes the normalised feedback 16/3 in place of 4.
    vin = 40.49 * 0.0375 - 1.2
    low = 38 * 512
    nominal = model_run.dc(tmp_path, "nominal", IDEAL, [vin], noise=False)[0][1]
    changed = with_changes(tmp_path, {"cfb_p": 0.2e-12, "cfb_n": 0.2e-12})
    faulty = model_run.dc(tmp_path, "faulty", changed, [vin], noise=False)[0][1]
    expected = normalised_loop(0.245, 4.0), normalised_loop(0.245, 16 / 3)
    print(f"fine result {nominal - low} nominal, {faulty - low} with Cfb four thirds large, "
          f"{expected} from the normalised loop")
    assert abs(nominal - measure.ideal_code(vin)) <= 2
    assert abs(nominal - low - expected[0]) <= 1 and abs(faulty - low - expected[1]) <= 1
    assert abs(expected[1] - expected[0]) >= 4


def test_noise_repeats_with_its_seed(tmp_path):
    built()
    inputs = [0.1234] * 6
    first = [row[1] for row in model_run.dc(tmp_path, "first", IDEAL, inputs, noise=True)]
    second = [row[1] for row in model_run.dc(tmp_path, "second", IDEAL, inputs, noise=True)]
    # The chopper cancels the frozen error, so the OTA noise is raised until it moves the codes.
    noisy = with_changes(tmp_path, {"autozero_noise": 300e-6, "ota_noise": 1e-3})
    spread = [row[1] for row in model_run.dc(tmp_path, "noisy", noisy, inputs, noise=True)]
    changed = with_changes(tmp_path, {"autozero_noise": 300e-6, "ota_noise": 1e-3, "seed": 7})
    other = [row[1] for row in model_run.dc(tmp_path, "other", changed, inputs, noise=True)]
    print(f"quiet file {first}, noisy seed 1 {spread}, noisy seed 7 {other}")
    assert first == second and len(set(first)) == 1
    assert len(set(spread)) > 1 and spread != other


def test_forced_offset_keeps_dc_codes(tmp_path):
    built()
    inputs = [-0.9, -0.3123, 0.2, 0.6611, 1.05]
    for offset in (24, -24):
        rows = model_run.run(tmp_path, f"offset{offset}", IDEAL, len(inputs),
                             ["mode=dc", f"inputs={write_inputs(tmp_path, inputs)}", "noise=0",
                              f"offset_mv={offset}"])
        errors = [row[1] - measure.ideal_code(vin) for vin, row in zip(inputs, rows)]
        print(f"offset {offset} mV: errors {errors}")
        assert max(map(abs, errors)) <= 3


# Chopped auto-zero error
def test_chop_cancels_the_frozen_error(tmp_path):
    built()
    # A frozen error of 15 mV rms is 205 LSB rms, and with chop_en low it reaches the code one
    # to one. With chop_en high + - - + cancels it, so that no code moves by more than one LSB
    # and the codes follow the frozen error by less than 1/4005. Simple alternation leaves about
    # 45/4005 of it (5 LSB at worst here), and the sequence one cycle late about 90/4005.
    sigma = 15e-3
    inputs = [-1.1 + 2.2 * (step + 0.37) / 60 for step in range(60)]
    noisy = with_changes(tmp_path, {"autozero_noise": sigma})

    def codes(name, noise, chop_en):
        rows = model_run.dc(tmp_path, name, noisy, inputs, noise=noise, extra=[f"chop_en={chop_en}"])
        return np.array([row[1] for row in rows])

    quiet = codes("quiet", False, 1)
    unchopped = codes("unchopped", True, 0) - quiet
    chopped = codes("chopped", True, 1) - quiet
    rms = np.sqrt(np.mean(unchopped.astype(float) ** 2))
    slope = np.sum(chopped * unchopped) / np.sum(unchopped.astype(float) ** 2)
    print(f"frozen error {sigma * 1e3:.0f} mV rms: unchopped {rms:.1f} LSB rms, chopped worst "
          f"{np.abs(chopped).max()} LSB, chopped against unchopped {slope:.2e} (1/4005 = {1 / 4005:.2e})")
    assert np.array_equal(quiet, codes("quiet_unchopped", False, 0))
    assert rms == pytest.approx(sigma / LSB, rel=0.2)
    assert np.abs(chopped).max() <= 1
    assert abs(slope) < 1 / 4005


# Element shuffling
def test_shuffling_spreads_an_element_error(tmp_path):
    built()
    # Upper element 3 one percent large on the P side (16 fF) moves every level that takes it
    # by 16 fF / (2 x 200 fF) = 0.04 coarse LSB, 20.5 LSB of the code. With dem_en low the levels
    # from 32 up always take it, so the code error steps by that much across the transition
    # between windows 28..32 and 32..36, less about 3 LSB of gain error from the larger DAC.
    # Shuffled, the element serves every level in turn, and the error turns into a slope.
    step = 0.01 * 1.6e-12 / (2 * 200e-15) * 512
    changed = with_changes(tmp_path, {"dac_p_u3": 1.616e-12})
    positions = np.arange(24.3, 40.4, 0.25)
    inputs = list(positions * measure.COARSE_LSB - measure.FULL_SCALE)
    below, above = positions < 29, positions > 35

    def errors(dem_en):
        rows = model_run.dc(tmp_path, f"element_dem{dem_en}", changed, inputs, noise=False,
                            extra=[f"dem_en={dem_en}"])
        return np.array([row[1] - measure.ideal_code(vin) for vin, row in zip(inputs, rows)], dtype=float)

    static, shuffled = errors(0), errors(1)
    static_jump = abs(np.median(static[below]) - np.median(static[above]))
    shuffled_jump = abs(np.median(shuffled[below]) - np.median(shuffled[above]))
    print(f"code error across the transition: {static_jump:.1f} LSB with dem_en low, "
          f"{shuffled_jump:.1f} LSB with dem_en high, {step:.1f} LSB expected without the gain error; "
          f"largest step between inputs {np.abs(np.diff(static)).max():.0f} and {np.abs(np.diff(shuffled)).max():.0f} LSB")
    assert step - 5 <= static_jump <= step + 5
    assert shuffled_jump <= 5
    assert np.abs(np.diff(static)).max() >= 6 and np.abs(np.diff(shuffled)).max() <= 2

    # The same error on a sine record
    sndr = [model_run.tone(model_run.sine(tmp_path, f"element_sine_dem{dem_en}", changed, noise=False,
                                          extra=[f"dem_en={dem_en}"])).sndr_db for dem_en in (0, 1)]
    print(f"sine SNDR {sndr[0]:.1f} dB with dem_en low, {sndr[1]:.1f} dB with dem_en high")
    assert sndr[1] > sndr[0] + 10


def test_ideal_dac_codes_do_not_depend_on_shuffling(tmp_path):
    built()
    inputs = [-1.05 + 0.0713 * step for step in range(30)]
    codes = [[row[1] for row in model_run.dc(tmp_path, f"ideal_dem{dem_en}", IDEAL, inputs, noise=False,
                                             extra=[f"dem_en={dem_en}"])] for dem_en in (0, 1)]
    assert codes[0] == codes[1]


def write_inputs(folder, inputs):
    path = folder / "inputs.txt"
    path.write_text("".join(f"{vin}\n" for vin in inputs))
    return path


@pytest.mark.parametrize("text", ["", "gain1 1e4\nnonsense 3\n", "gain1 lots\n"],
                         ids=["empty", "unknown_name", "garbled_value"])
def test_bad_parameter_file_fails(tmp_path, text):
    built()
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model_run.dc(tmp_path, "bad", path, [0.0], noise=False)


def test_missing_parameter_file_fails(tmp_path):
    built()
    with pytest.raises(measure.MeasureError):
        model_run.dc(tmp_path, "missing", tmp_path / "none.params", [0.0], noise=False)


# Finite-gain integrator against its closed form
@pytest.fixture(scope="module")
def integrator_bench(tmp_path_factory):
    """The integrator testbench, built once for every gain."""
    folder = tmp_path_factory.mktemp("integrator")
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--build-jobs", "1",
               "-Wno-fatal", "--top-module", "tb_integrator", "--Mdir", str(folder / "obj"),
               str(ROOT / "tests" / "model" / "tb_integrator.sv"), str(ROOT / "model" / "narzoom_model.sv")]
    print("building the integrator testbench", flush=True)
    subprocess.run(command, check=True, capture_output=True)
    return folder / "obj" / "Vtb_integrator"


@pytest.mark.parametrize("gain", [100.0, 1000.0])
def test_finite_gain_integrator(integrator_bench, gain):
    # x1 after n steps of a constant charge is (1 - e) d (1 - (1 - l)^n) / l, with the leak
    # l = Cdac/(A Cint) = 1.5/A and the gain error e = (Cdac + Cint)/(A Cint) = 2.5/A.
    log = subprocess.run([str(integrator_bench), f"+gain={gain}"], check=True, capture_output=True, text=True).stdout
    steps = [float(line.split()[2]) for line in log.splitlines() if line.startswith("STEP")]
    assert len(steps) == 40

    leak, error, drive = 1.5 / gain, 2.5 / gain, 1.5 * 0.01
    for number, value in enumerate(steps, start=1):
        expected = (1 - error) * drive * (1 - (1 - leak) ** number) / leak
        assert value == pytest.approx(expected, rel=1e-9), f"step {number}"
    ideal = drive * len(steps)
    print(f"A = {gain:.0f}: x1 after 40 steps {steps[-1]:.6f} V, ideal {ideal:.6f} V")
    # the gain error's 2.5/A taken as the leak would miss by far more than the tolerance
    wrong = (1 - error) * drive * (1 - (1 - error) ** 40) / error
    assert abs(wrong - steps[-1]) > 1e-6


# Window position of the SAR pass
def test_window_position_known_answer():
    # x = 10.3 with k = 10 and x = 20.8 with k = 21 (window low levels 8 and 19)
    rows = [(0.0, 0, 10.3 * 0.0375 - 1.2, 8), (0.0, 0, 20.8 * 0.0375 - 1.2, 19)]
    assert sine.window_position(rows, 0.0) == pytest.approx(0.3)
    assert sine.window_position(list(reversed(rows)), 0.0) == pytest.approx(0.3)
    assert sine.window_position(rows, -0.0075) == pytest.approx(0.1)


# Model output reader
def test_read_codes_rejects_a_short_or_garbled_record(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# input_v code held_v window_low\n0.1 16000 0.1 30\n0.2 17000 0.2 30\n")
    assert len(model_run.read_codes(path, 2)) == 2
    with pytest.raises(measure.MeasureError):
        model_run.read_codes(path, 3)
    path.write_text("0.1 16000 0.1 30\n0.2 seventeen 0.2 30\n")
    with pytest.raises(measure.MeasureError):
        model_run.read_codes(path, 2)
    path.write_text("0.1 40000 0.1 30\n")
    with pytest.raises(measure.MeasureError):
        model_run.read_codes(path, 1)


# DAC nets and the older mismatch model
def flattened_dac(text):
    subckts = model_params.read_subckts(text)
    return [("dac",) + item for item in model_params.flatten(subckts, "dac", "xdac", subckts["dac"][0])
            if item[0] == "mim"]


def test_dac_units_of_the_schematic():
    mims = flattened_dac((ROOT / "cells" / "dac.spice").read_text())
    for side in ("p", "n"):
        units = model_params.dac_units(mims, side)
        print(f"{side} side: {units}")
        assert units == {"0": 1, "1": 2, "2": 4, "6": 1, **{f"u{element}": 8 for element in range(7)}}


@pytest.mark.parametrize("old, new", [
    ("XCPU5 tp bpu5 dac_g8", "XCPU5 tp bpu4 dac_g8"),
    ("XCN2 tn bn2 dac_g4", "XCN2 tn bn2 dac_g2"),
    ("XCNU6 tn bnu6 dac_g8", "XCNU6 tn bnu6x dac_g8"),
], ids=["element_on_another_track", "short_group", "unknown_net"])
def test_dac_units_reject_a_miswired_dac(old, new):
    text = (ROOT / "cells" / "dac.spice").read_text()
    assert text.count(old) == 1
    mims = flattened_dac(text.replace(old, new))
    with pytest.raises(model_params.ParameterError):
        for side in ("p", "n"):
            model_params.dac_units(mims, side)


def ideal_parameters():
    values = {}
    for line in IDEAL.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def test_older_mim_draw_spread():
    # Units of 0.28 % each: one unit spreads by 0.28 %, an element of 8 by 0.28 % / sqrt(8).
    parameters = ideal_parameters()
    draws = [model_params.older_mim(parameters, model_params.older_seed(number)) for number in range(600)]
    single = np.array([draw["dac_p_0"] / parameters["dac_p_0"] - 1 for draw in draws])
    element = np.array([draw[f"dac_{side}_u{index}"] / 1.6e-12 - 1 for draw in draws
                        for side in "pn" for index in range(7)])
    print(f"relative spread {single.std():.5f} for one unit and {element.std():.5f} for an element, "
          f"{model_params.OLDER_SIGMA:.5f} and {model_params.OLDER_SIGMA / np.sqrt(8):.5f} expected")
    assert single.std() == pytest.approx(model_params.OLDER_SIGMA, rel=0.12)
    assert element.std() == pytest.approx(model_params.OLDER_SIGMA / np.sqrt(8), rel=0.06)
    assert draws[3] == model_params.older_mim(parameters, model_params.older_seed(3))
    assert draws[3]["dac_p_u2"] != draws[3]["dac_n_u2"] and draws[3]["dac_p_u2"] != draws[4]["dac_p_u2"]
    assert all(draws[3][name] == parameters[name] for name in parameters if not name.startswith(("dac_p_", "dac_n_")))


def test_older_mim_needs_every_element():
    parameters = ideal_parameters()
    del parameters["dac_n_u6"]
    with pytest.raises(KeyError):
        model_params.older_mim(parameters, 1)


# Netlist reading of the parameter script
NETLIST = """* two cells
.subckt unit top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends unit
.subckt pair a b c
X1 a b unit
X2 a inner unit
C1 inner c 2.5f
+
.ends pair
"""


def test_flatten_names_every_capacitor():
    subckts = model_params.read_subckts(NETLIST)
    items = list(model_params.flatten(subckts, "pair", "xp", ["a", "b", "c"]))
    assert items == [("mim", "xp.x1.xc", "a", "b"), ("mim", "xp.x2.xc", "a", "xp.inner"),
                     ("c", "xp.c1", "xp.inner", "c", pytest.approx(2.5e-15))]


@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("1e-12", 1e-12), ("3meg", 3e6), ("4.7pF", 4.7e-12)])
def test_spice_numbers(text, value):
    assert model_params.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_garbage():
    with pytest.raises(model_params.ParameterError):
        model_params.spice_number("lots")


def test_read_figures_needs_every_name():
    log = "gain_db = 86.1\nswing_v = 1.59\n"
    assert model_params.read_figures(log, ["gain_db", "swing_v"]) == {"gain_db": 86.1, "swing_v": 1.59}
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures(log, ["gain_db", "residual_uv"])
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures("gain_db = nan\n", ["gain_db"])


# Linearity of the long ramp record
def ramp_rows(codes):
    return [(0.0, code, 0.0, 0) for code in codes]


def test_linearity_of_a_perfect_ramp():
    rows = ramp_rows([code for code in range(2000, 5000) for _ in range(8)])
    dnl, inl, missing, low, high, _, _ = records.linearity(rows)
    assert (dnl, missing, low, high) == (pytest.approx(0.0), 0, 2001, 4998)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_linearity_finds_a_missing_and_a_wide_code():
    codes = [code for code in range(2000, 5000) for _ in range(8) if code != 3000]
    codes += [3500] * 8
    dnl, _, missing, *_ = records.linearity(ramp_rows(codes))
    print(f"one missing and one double code: worst DNL {dnl:.3f}, missing {missing}")
    assert missing == 1 and dnl == pytest.approx(1.0, abs=0.01)


def test_linearity_needs_a_long_ramp():
    with pytest.raises(measure.MeasureError):
        records.linearity(ramp_rows(list(range(100, 600))))


# Over-range faults of the convert bench's model run
OVER_RANGE_CODES = [0, 0, 0, 135, 32633, 32767, 32767, 32767]


def test_over_range_clean_run():
    assert convert.over_range_faults(convert.OVER_RANGE, OVER_RANGE_CODES) == []


@pytest.mark.parametrize("index, code, words", [
    (3, 0, None), (4, 100, "wrapped"), (6, 32700, "not on the rail"), (1, 5, "not on the rail"),
    (5, 32600, "falls"), (2, 140, "falls")])
def test_over_range_faults_are_found(index, code, words):
    codes = list(OVER_RANGE_CODES)
    codes[index] = code
    faults = convert.over_range_faults(convert.OVER_RANGE, codes)
    print(f"code {code} at {convert.OVER_RANGE[index]} V: {faults}")
    if words is None:
        assert faults == []
    else:
        assert faults and any(words in fault for fault in faults)
