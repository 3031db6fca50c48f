"""Three DC conversions on transistors, one ngspice run an input."""
import concurrent.futures
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "analysis"))
import measure  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
import post_convert  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
INPUTS = [-0.8511, 0.0207, 0.9374]
CURRENTS = ["supply_ua", "refp_ua", "refn_ua"]
LEGS = [f"xcore.xdrv.xg{group}.bit" for group in (0, 1, 2, 6)] + [f"xcore.xdrv.xu{element}.bit" for element in range(7)]
OVER_RANGE = [-1.3, -1.25, -1.2, -1.19, 1.19, 1.2, 1.25, 1.3]

DECK = """* narzoom conversion of one DC input
.include {header}
.include {netlist}
{fixture}
.param vin={vin}
Vinp vinp_src 0 {{vcm + vin/2}}
Vinn vinn_src 0 {{vcm - vin/2}}
Vmode test_mode_src 0 0
Vchop chop_en_src 0 {{vdd}}
Vdem dem_en_src 0 {{vdd}}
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


def over_range_faults(inputs, codes):
    """Steps down, wrapped codes and missed rails of a run from the bottom of the range to the top."""
    faults = []
    pairs = list(zip(inputs, codes))
    for (low_input, low_code), (high_input, high_code) in zip(pairs, pairs[1:]):
        if high_code < low_code:
            faults.append(f"code falls from {low_code} at {low_input} V to {high_code} at {high_input} V")
    for vin, code in zip(inputs, codes):
        if (vin < 0) != (code < measure.CODES // 2):
            faults.append(f"code {code} at {vin} V has wrapped")
        if abs(vin) >= 1.25 and code != (0 if vin < 0 else measure.CODES - 1):
            faults.append(f"code {code} at {vin} V is not on the rail")
    return faults


def model_codes(folder):
    """Block simulations at the corner, then the model at the bench's inputs and beyond the range."""
    path, _, figures = model_params.prepare(folder)
    quiet = model_run.dc(folder, "dc_quiet", path, INPUTS, noise=False)
    noisy = model_run.dc(folder, "dc_noisy", path, INPUTS, noise=True)
    over = model_run.dc(folder, "over_range", path, OVER_RANGE, noise=False)
    return figures, [row[1] for row in quiet], [row[1] for row in noisy], [row[1] for row in over]


def main():
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folders = [base / f"input{number}" for number in range(1, len(INPUTS) + 1)]

    # run every input at once, one thread each, and the model's block simulations beside them
    print(f"converting {len(INPUTS)} inputs in parallel, with the model's block simulations", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(INPUTS) + 1) as pool:
        model = pool.submit(model_codes, base / "model")
        logs = list(pool.map(simulate, folders, INPUTS))
        figures, quiet, noisy, over = model.result()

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

    # chopper changes against the end and the start of phase 2, in every conversion
    afters, befores = [], []
    for number, (folder, log) in enumerate(zip(folders, logs), start=1):
        table = measure.read_table(folder / "chop.txt", ["time", "vdd", "xcore.x", "xcore.ch"])
        changes, after, before = measure.chop_timing(table, table["vdd"][-1], switch="xcore.x", chop="xcore.ch")
        print(f"chop_changes_{number} = {changes}")
        print(f"chop_after_phase2_ns_{number} = {after * 1e9:.2f}")
        afters.append(after)
        befores.append(before)
    print(f"chop_after_phase2_ns = {min(afters) * 1e9:.2f}")
    print(f"chop_before_phase2_ns = {min(befores) * 1e9:.1f}")

    # last move of a leg's selected bit against the start of phase 2, in every conversion
    margins = []
    for number, folder in enumerate(folders, start=1):
        table = measure.read_table(folder / "legs.txt", ["time", "vdd", "xcore.ph2"] + LEGS)
        moves, margin = measure.leg_timing(table, table["vdd"][-1], "xcore.ph2", LEGS)
        print(f"leg_moves_{number} = {moves}")
        print(f"leg_before_phase2_ns_{number} = {margin * 1e9:.2f}")
        margins.append(margin)
    print(f"leg_before_phase2_ns = {min(margins) * 1e9:.2f}")

    for name in CURRENTS:
        print(f"{name} = {sum(c[name] for c in currents) / len(currents):.4f}")
    print(f"dc_error_lsb = {measure.worst_result_error(results)}")

    # model against transistors, noise off as in the transistor runs
    model_params.print_figures(figures)
    codes = [code for _, code, _ in results]
    for number, (quiet_code, noisy_code) in enumerate(zip(quiet, noisy), start=1):
        print(f"model_code_{number} = {quiet_code}")
        print(f"model_noisy_code_{number} = {noisy_code}")
    print(f"model_delta_lsb = {measure.worst_error(quiet, codes)}")
    print(f"model_delta_noisy_lsb = {measure.worst_error(noisy, codes)}")

    # over-range inputs on the model
    for vin, code in zip(OVER_RANGE, over):
        print(f"over_range_code_{'minus' if vin < 0 else 'plus'}_{abs(vin):.2f}".replace(".", "v") + f" = {code}")
    faults = over_range_faults(OVER_RANGE, over)
    for fault in faults:
        print(f"convert: over-range fault: {fault}")
    print(f"over_range_faults = {len(faults)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model_params.ParameterError) as error:
        sys.exit(f"convert: {error}")
