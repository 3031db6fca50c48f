"""Three DC conversions on transistors, one ngspice run an input."""
import concurrent.futures
import os
import pathlib
import subprocess
import sys

import measure
import post_convert

ROOT = pathlib.Path(__file__).resolve().parent.parent
INPUTS = [-0.8511, 0.0207, 0.9374]
CURRENTS = ["supply_ua", "refp_ua", "refn_ua"]

DECK = """* narzoom conversion of one DC input
.include {header}
.include {netlist}
{fixture}
.param vin={vin}
Vinp vinp_src 0 {{vcm + vin/2}}
Vinn vinn_src 0 {{vcm - vin/2}}
Vmode test_mode_src 0 0
Vreset rst_src 0 pwl(0 0 {{12.25*period}} 0 {{12.25*period + 5n}} {{vdd}})
{run}
.end
"""


def project_file(name):
    """A bench include with the project's root filled in."""
    return (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))


def simulate(folder, vin):
    """One conversion in its own folder; returns its log or raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       fixture=project_file("converter.spice"), vin=vin,
                       run=project_file("one_conversion.spice"))
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if done.returncode != 0 or "Error" in text or "error:" in text:
        raise measure.MeasureError(f"ngspice failed in {folder}, see its run.log")
    return text


def read_currents(log):
    """Mean currents that a run printed as name = value lines."""
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in CURRENTS:
            try:
                values[name.strip()] = float(value)
            except ValueError as error:
                raise measure.MeasureError(f"unreadable current line {line!r}") from error
    if sorted(values) != sorted(CURRENTS):
        raise measure.MeasureError(f"currents {sorted(values)} printed, {sorted(CURRENTS)} expected")
    return values


def main():
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folders = [base / f"input{number}" for number in range(1, len(INPUTS) + 1)]

    # run every input at once, one thread each
    print(f"converting {len(INPUTS)} inputs in parallel", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        logs = list(pool.map(simulate, folders, INPUTS))

    # read codes, currents and run time
    results, currents = [], []
    for number, (folder, log) in enumerate(zip(folders, logs), start=1):
        conversions = post_convert.read_conversions(folder)
        if len(conversions) != 1:
            raise measure.MeasureError(f"input {number}: {len(conversions)} conversions ended with valid, 1 expected")
        results += conversions
        currents.append(read_currents(log))
        measure.print_runtime(folder / "rusage.txt", first=number)
        print(f"cosim_desyncs_{number} = {log.count('XSPICE time is behind vtime')}")

    measure.print_conversions(results)
    for name in CURRENTS:
        print(f"{name} = {sum(c[name] for c in currents) / len(currents):.4f}")
    print(f"dc_error_lsb = {measure.worst_result_error(results)}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"convert: {error}")
