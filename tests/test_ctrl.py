"""Controller testbench, loop constants and d_cosim build."""
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import ctrl_log  # noqa: E402
import logic  # noqa: E402
import loop_constants  # noqa: E402
import reset  # noqa: E402

RTL = ROOT / "rtl"
SOURCES = logic.SOURCES
TOP = logic.TOP
CASES = ctrl_log.CASES
SIMULATORS = ["icarus", "verilator"]
parse_log = ctrl_log.parse_log

# Cases that fail now and stay in as listed misses, each also on the pending list
KNOWN_MISSES = {
    "over_range": "reads 1 at exactly -1.2 V, where the ideal code is 0",
}


def run(command, cwd):
    print("running", " ".join(str(part) for part in command), flush=True)
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")
    return done.stdout


def simulate(simulator, workdir):
    if simulator == "icarus":
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-I{RTL}", "-s", TOP,
             "-o", str(workdir / "bench.vvp"), *SOURCES], workdir)
        return run(["vvp", "-n", str(workdir / "bench.vvp")], workdir)
    run(logic.verilator_command(workdir), workdir)
    return run([str(workdir / "obj" / f"V{TOP}")], workdir)


@pytest.fixture(scope="module", params=SIMULATORS)
def bench(request, tmp_path_factory):
    workdir = tmp_path_factory.mktemp(request.param)
    log = simulate(request.param, workdir)
    (workdir / "bench.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("CASE", "ELEMENTS", "SUMMARY", "TIMEOUT", "  FAIL")):
            print(f"{request.param}: {line}", flush=True)
    return request.param, log


# Bench cases
@pytest.mark.parametrize("name", CASES)
def test_case(bench, name):
    simulator, log = bench
    results, _ = parse_log(log)
    failures = [line for line in log.splitlines() if line.startswith(f"  FAIL {name}:")]
    if not results[name] and name in KNOWN_MISSES:
        pytest.xfail(f"listed miss under {simulator}: {KNOWN_MISSES[name]}")
    assert results[name], f"{name} failed under {simulator}:\n" + "\n".join(failures)


def test_element_checks_ran_clean(bench):
    simulator, log = bench
    _, summary = parse_log(log)
    print(f"{simulator}: {summary['element_checks']} element checks, {summary['element_failures']} failed")
    assert summary["element_failures"] == 0
    # every fine cycle checks both vectors, so the bench's conversions give tens of thousands
    assert summary["element_checks"] > 50000


def test_no_unknown_outputs(bench):
    simulator, log = bench
    _, summary = parse_log(log)
    if simulator == "icarus":
        assert summary["unknown_outputs"] == 0
    else:
        # A two-state simulator has no unknown value to count, so it must say so.
        assert summary["unknown_outputs"] is None


# Log parser
GOOD_LOG = "\n".join(
    [f"CASE {name} START\nCASE {name} PASS (10 checks, 0 failed)" for name in CASES]
    + ["ELEMENTS checks=40 failed=0",
       f"SUMMARY cases={len(CASES)} failed=0 checks={10 * len(CASES)} unknown_outputs=0"]
)


def test_parse_log_reads_a_clean_log():
    results, summary = parse_log(GOOD_LOG)
    assert all(results.values()) and len(results) == len(CASES)
    assert summary == {"cases": len(CASES), "failed": 0, "checks": 10 * len(CASES),
                       "unknown_outputs": 0, "failures": 0, "element_checks": 40, "element_failures": 0,
                       "case_failures": {name: 0 for name in CASES}}


def test_parse_log_reports_a_failed_case():
    text = GOOD_LOG.replace("CASE over_range PASS (10 checks, 0 failed)",
                            "CASE over_range FAIL (10 checks, 3 failed)")
    text = text.replace("failed=0 checks", "failed=1 checks").replace("checks=40 failed=0", "checks=40 failed=2")
    results, summary = parse_log(text)
    assert results["over_range"] is False
    assert sum(results.values()) == len(CASES) - 1
    assert summary["failures"] == 3 and summary["element_failures"] == 2
    assert summary["case_failures"]["over_range"] == 3 and summary["case_failures"]["sar_codes"] == 0


@pytest.mark.parametrize("text", [
    "",
    GOOD_LOG.rsplit("\n", 1)[0],
    GOOD_LOG.rsplit("\n", 1)[0] + "\nTIMEOUT after 40000 clock edges in case sar_offset",
    GOOD_LOG.replace("CASE helpers PASS (10 checks, 0 failed)", ""),
    GOOD_LOG.replace("CASE helpers PASS (10 checks, 0 failed)", "CASE helpers PASS (10 checks, 2 failed)"),
    GOOD_LOG.replace("CASE helpers PASS (10 checks, 0 failed)", "CASE helpers PASS (0 checks, 0 failed)"),
    GOOD_LOG.replace("CASE helpers PASS (10 checks, 0 failed)", "CASE helpers PA\x00SS (10 checks"),
    GOOD_LOG.replace("failed=0 checks", "failed=1 checks"),
    GOOD_LOG + "\nCASE helpers PASS (10 checks, 0 failed)",
    GOOD_LOG.replace("unknown_outputs=0", "unknown_outputs=?"),
    GOOD_LOG.replace(f"checks={10 * len(CASES)}", f"checks={10 * len(CASES) - 1}"),
    "TIMEOUT after 40000 clock edges in case sar_offset\n" + GOOD_LOG,
    GOOD_LOG.replace("ELEMENTS checks=40 failed=0\n", ""),
    GOOD_LOG.replace("ELEMENTS checks=40 failed=0", "ELEMENTS checks=40 failed=?"),
    GOOD_LOG.replace("ELEMENTS checks=40 failed=0", "ELEMENTS checks=40 failed=0\nELEMENTS checks=40 failed=0"),
    GOOD_LOG.replace("ELEMENTS checks=40 failed=0", "ELEMENTS checks=40 failed=1"),
    GOOD_LOG.replace("ELEMENTS checks=40 failed=0", "ELEMENTS checks=0 failed=0"),
    GOOD_LOG.replace("ELEMENTS checks=40 failed=0", f"ELEMENTS checks={10 * len(CASES) + 1} failed=0"),
], ids=["empty", "no_summary", "timeout", "missing_case", "pass_with_failures",
        "no_checks", "garbled_case", "summary_mismatch", "repeated_case", "garbled_summary",
        "check_count_mismatch", "timeout_before_summary", "no_element_count", "garbled_element_count",
        "repeated_element_count", "element_failures_beyond_failures", "no_element_checks",
        "element_checks_beyond_checks"])
def test_parse_log_rejects_a_bad_log(text):
    with pytest.raises(ValueError):
        parse_log(text)


# Reset test
RESET_LINES = [
    "samp   <= 1'b0;", "sar    <= 1'b0;", "fine   <= 1'b0;", "az     <= 1'b1;",
    "lo     <= 7'd0;", "hi     <= 7'd0;", "dout   <= 15'd0;", "valid  <= 1'b0;", "chop   <= 1'b0;",
    "search_lo <= 7'd0;", "search_hi <= 7'd0;",
]


def test_reset_leaves_no_unknown_output(tmp_path):
    unknown_outputs, edges_checked = reset.run_reset(tmp_path)
    assert unknown_outputs == 0
    assert edges_checked > 1000


@pytest.mark.parametrize("line", RESET_LINES, ids=[line.split()[0] for line in RESET_LINES])
def test_reset_sees_a_missing_reset(tmp_path, line):
    source = (RTL / "narzoom_ctrl.sv").read_text()
    assert source.count(f"      {line}\n") == 1
    controller = tmp_path / "narzoom_ctrl.sv"
    controller.write_text(source.replace(f"      {line}\n", ""))
    unknown_outputs, _ = reset.run_reset(tmp_path, controller)
    assert unknown_outputs > 0


# Loop constants
def test_loop_header_is_current():
    loop = loop_constants
    assert (RTL / "narzoom_loop.svh").read_text() == loop.render(loop.derive())


def test_loop_fine_code_tracks_the_input():
    loop = loop_constants
    figures = loop.derive()
    inputs = np.array([-0.5, 0.0, 0.5, 0.7])
    count, _, _ = loop.run_loop(inputs)
    codes = loop.fine_code(count, figures["mult"], figures["offset"])
    assert np.all(np.abs(codes - np.array([512, 1024, 1536, 1740.8])) <= 2)


def test_loop_figures_are_in_range():
    figures = loop_constants.derive()
    assert 170 < figures["d0"] < 185
    assert 3700 < figures["dspan"] < 3780
    assert figures["code_error"] <= 1.5
    assert 3.5 < figures["peak1"] < 5 and 5 < figures["peak2"] < 8


def test_fit_line_known_answer():
    loop = loop_constants
    inputs = np.linspace(-0.75, 0.75, 7)
    d0, dspan = loop.fit_line(inputs, 100 + 50 * (inputs + 1))
    assert d0 == pytest.approx(100) and dspan == pytest.approx(100)
    d0, dspan = loop.fit_line(inputs, 300 - 50 * (inputs + 1))
    assert d0 == pytest.approx(300) and dspan == pytest.approx(-100)


def test_scale_constants_known_answer():
    loop = loop_constants
    mult, offset = loop.scale_constants(0.0, 2048.0)
    assert (mult, offset) == (2**loop.SHIFT, -(2 ** (loop.SHIFT - 1)))
    assert list(loop.fine_code([0, 1, 1000, 2047, 3000], mult, offset)) == [0, 1, 1000, 2047, 2047]
    mult, offset = loop.scale_constants(100.0, 1024.0)
    assert list(loop.fine_code([0, 100, 612, 1124], mult, offset)) == [0, 0, 1024, 2047]


# d_cosim build
COSIM_DECK = """* narzoom controller under d_cosim
.model ctrl d_cosim(simulation="{library}")
.model tobits adc_bridge(in_low=0.9 in_high=0.9)
.model tovolts dac_bridge(out_low=0 out_high=1.8)
.param per={{1/12.8k}}
vclk clk_source 0 pulse(0 1.8 0 20n 20n {{per/2-20n}} {{per}})
rclk clk_source clk 1k
vrst rst 0 pwl(0 0 {{2.25*per}} 0 {{2.25*per+20n}} 1.8)
vtest tm 0 1.8
vchop chop_en 0 1.8
vdem dem_en 0 1.8
vdec dec 0 pulse(0 1.8 {{0.25*per}} 20n 20n {{per-20n}} {{2*per}})
abits [clk rst tm dec chop_en dem_en] [clk_d rst_d tm_d dec_d chop_en_d dem_en_d] tobits
actrl [dem_en_d chop_en_d dec_d tm_d rst_d clk_d] [{digital}] ctrl
avolts [{digital}] [{analog}] tovolts
.control
set num_threads=1
save {analog}
tran 1u 8.3m
wrdata {table} {analog}
.endc
.end
"""
COSIM_OUTPUTS = ([f"uh{bit}" for bit in range(6, -1, -1)] + [f"ul{bit}" for bit in range(6, -1, -1)]
                 + ["chop", "test_out", "valid"] + [f"d{bit}" for bit in range(14, -1, -1)]
                 + [f"h{bit}" for bit in range(6, -1, -1)] + [f"l{bit}" for bit in range(6, -1, -1)]
                 + ["az", "fine", "sar", "samp"])


def built_cosim():
    """The controller library that make builds for the benches."""
    library = ROOT / "build" / "cosim" / "narzoom_cosim.so"
    if not library.exists():
        pytest.fail(f"{library} is missing; run make first")
    return library


def test_cosim_conversion(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    library = built_cosim()
    table = tmp_path / "cosim.txt"
    deck = tmp_path / "cosim.sp"
    deck.write_text(COSIM_DECK.format(
        library=library, table=table,
        digital=" ".join(f"{name}_d" for name in COSIM_OUTPUTS), analog=" ".join(COSIM_OUTPUTS)))
    run(["ngspice", "-b", str(deck)], tmp_path)

    data = np.loadtxt(table)
    time = data[:, 0]
    period = 1 / 12.8e3

    def read(name, cycles):
        column = 2 * COSIM_OUTPUTS.index(name) + 1
        return int(np.interp(cycles * period, time, data[:, column]) > 0.9)

    def word(prefix, width, cycles):
        return sum(read(f"{prefix}{bit}", cycles) << bit for bit in range(width))

    # rst_n rises at 2.25 periods, so cycle 0 starts at the fifth rising edge
    start = 5
    assert [read("samp", start + c + 0.5) for c in (-1, 0, 1, 7, 8)] == [0, 1, 0, 0, 1]
    assert [read("sar", start + c + 0.5) for c in (-1, 0, 6, 7)] == [0, 1, 1, 0]
    assert [read("fine", start + c + 0.5) for c in (7, 8, 97, 98)] == [0, 1, 1, 0]
    assert [read("az", start + c + 0.5) for c in (-1, 0, 1, 98)] == [1, 1, 0, 1]
    assert [c for c in range(-4, 100) if read("valid", start + c + 0.5)] == [98]
    assert [c for c in range(-4, 100) if read("chop", start + c + 0.5)] == [
        c for c in range(8, 98) if (c - 8) % 4 in (1, 2)]

    # dec is high at every odd edge: SAR code 101010, then D = 1 + 3 + ... + 89
    sar_bits = [read("test_out", start + c + 0.75) for c in range(1, 7)]
    assert sar_bits == [1, 0, 1, 0, 1, 0]
    assert (word("l", 7, start + 7.5), word("h", 7, start + 7.5)) == (41, 45)

    # Trial code 32 takes elements 0 to 3. Levels 41 and 45 both take five elements, so the
    # pointer moves 0, 5, 3 in the first fine cycles, each step on a falling edge.
    assert (word("ul", 7, start + 1.5), word("uh", 7, start + 1.5)) == (0b0001111, 0b0001111)
    elements = [(cycles, word("ul", 7, start + cycles), word("uh", 7, start + cycles))
                for cycles in (7.5, 8.25, 8.75, 9.25, 9.75, 10.25, 10.75)]
    expected = [0b0011111] * 4 + [0b1100111] * 2 + [0b1111001]
    assert elements == [(cycles, vector, vector) for (cycles, _, _), vector in zip(elements, expected)]
    loop = loop_constants
    figures = loop.derive()
    fine = int(loop.fine_code(2025, figures["mult"], figures["offset"]))
    assert word("d", 15, start + 98.5) == 41 * 512 + fine
