"""Runs of the real-number model with the controller."""
import math
import pathlib
import subprocess

import measure
import spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "narzoom_run"
CONVERSION_RATE = 12.8e3 / 98
SINE_CONVERSIONS = 4096
SINE_AMPLITUDE = 0.81
SINE_FREQUENCY = 0.49


def read_codes(path, expected):
    """(input, code, held input, window low level) of each conversion, all required."""
    rows = []
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"no model output {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            vin, code, held, low = float(fields[0]), int(fields[1]), float(fields[2]), int(fields[3])
        except (ValueError, IndexError) as error:
            raise measure.MeasureError(f"{path} line {number}: {line!r}") from error
        if len(fields) != 4 or not (0 <= code < measure.CODES) or not all(map(math.isfinite, (vin, held))):
            raise measure.MeasureError(f"{path} line {number}: {line!r}")
        rows.append((vin, code, held, low))
    if len(rows) != expected:
        raise measure.MeasureError(f"{path} holds {len(rows)} conversions, {expected} expected")
    return rows


def run(folder, name, parameters, expected, options):
    """Run the model once in folder and return its conversions, ideal parameters without a file."""
    if not BINARY.exists():
        raise measure.MeasureError(f"{BINARY} is missing; run make first")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.txt"
    command = [str(BINARY), f"+out={output}"] + [f"+{option}" for option in options]
    if parameters is not None:
        command.append(f"+model_params={parameters}")
    print(f"model_run: {name}", flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "RUN DONE" not in done.stdout or "ERROR" in done.stdout:
        raise measure.MeasureError(f"model run {name} failed, see {folder / (name + '.log')}")
    return read_codes(output, expected)


def dc(folder, name, parameters, inputs, noise, extra=()):
    """One conversion of each DC input."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.inputs").write_text("".join(f"{vin:.9f}\n" for vin in inputs))
    return run(folder, name, parameters, len(inputs),
               ["mode=dc", f"inputs={folder / (name + '.inputs')}", f"noise={int(noise)}", *extra])


def sine(folder, name, parameters, conversions=SINE_CONVERSIONS, noise=True, extra=()):
    """The sine record."""
    return run(folder, name, parameters, conversions,
               ["mode=sine", f"conversions={conversions}", f"amplitude={SINE_AMPLITUDE}",
                f"frequency={SINE_FREQUENCY}", f"noise={int(noise)}", *extra])


def tone(rows):
    """SNDR, SFDR and the tone of a record's codes."""
    return spectrum.tone_figures([row[1] for row in rows])
