"""Controller reset test in Icarus."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "tb_reset"
BENCH_SOURCES = [ROOT / "model" / "narzoom_model.sv", ROOT / "tests" / "ctrl" / "tb_reset.sv"]
DONE_LINE = re.compile(r"RESET DONE unknown_outputs=(\d+) edges_checked=(\d+) valid_pulses=(\d+)")


def run_reset(workdir, controller=RTL / "narzoom_ctrl.sv"):
    """Compile and run the reset test; return (unknown_outputs, edges_checked) or raise RuntimeError."""
    workdir = pathlib.Path(workdir)
    compiled = workdir / "reset.vvp"

    # compile
    print(f"compiling the reset test with {controller}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-I{RTL}", "-s", TOP,
                           "-o", str(compiled), str(controller), *map(str, BENCH_SOURCES)],
                          cwd=workdir, capture_output=True, text=True)
    (workdir / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed ({done.returncode}), see build.log")

    # simulate
    print("running the reset test", flush=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], cwd=workdir, capture_output=True, text=True)
    (workdir / "reset.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith(("RESET", "TIMEOUT", "  UNKNOWN")):
            print(line, flush=True)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with {done.returncode}, see reset.log")
    if "TIMEOUT" in done.stdout:
        raise RuntimeError("the reset test timed out")
    matches = [DONE_LINE.fullmatch(line.strip()) for line in done.stdout.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise RuntimeError("the reset test did not finish, no single RESET DONE line")
    unknown_outputs, edges_checked, valid_pulses = (int(group) for group in matches[0].groups())
    if edges_checked == 0:
        raise RuntimeError("the reset test checked no edge")

    # Refuse a run whose controller never finished a conversion, because it proves nothing about release.
    if valid_pulses < 2:
        raise RuntimeError(f"{valid_pulses} valid pulses, the last two conversions did not end")
    return unknown_outputs, edges_checked


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        unknown_outputs, edges_checked = run_reset(workdir)
    except RuntimeError as error:
        print(error, flush=True)
        return 1
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"edges_checked = {edges_checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
