"""Controller bench around the model, under Verilator."""
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "analysis"))
import ctrl_log  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "tb_narzoom_ctrl"
SOURCES = [RTL / "narzoom_ctrl.sv", ROOT / "model" / "narzoom_model.sv", ROOT / "tests" / "ctrl" / "tb_narzoom_ctrl.sv"]


def verilator_command(workdir):
    """Verilator build of the bench into workdir/obj."""
    return ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--build-jobs", "1",
            f"-I{RTL}", "--top-module", TOP, "--Mdir", str(pathlib.Path(workdir) / "obj"), *map(str, SOURCES)]


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # build
    print("building the controller bench with Verilator", flush=True)
    with open(workdir / "build.log", "w") as log:
        done = subprocess.run(verilator_command(workdir), cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print(f"Verilator failed ({done.returncode}), see build.log", flush=True)
        return 1

    # run
    print("running the controller bench", flush=True)
    done = subprocess.run([str(workdir / "obj" / f"V{TOP}")], cwd=workdir, capture_output=True, text=True)
    (workdir / "bench.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith(("CASE", "ELEMENTS", "SUMMARY", "TIMEOUT", "  FAIL")):
            print(line, flush=True)
    if done.returncode != 0:
        print(f"the bench exited with {done.returncode}", flush=True)
        return 1

    # count
    try:
        _, summary = ctrl_log.parse_log(done.stdout)
    except ValueError as error:
        print(f"unreadable bench log: {error}", flush=True)
        return 1
    print(f"failures = {summary['failures']}")
    print(f"checks = {summary['checks']}")
    print(f"cases = {summary['cases']}")
    print(f"failed_cases = {summary['failed']}")
    print(f"element_checks = {summary['element_checks']}")
    print(f"element_failures = {summary['element_failures']}")
    for name, failed in summary["case_failures"].items():
        print(f"{name}_failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
