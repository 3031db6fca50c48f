"""Long model records: linearity, a long sine and the older capacitor mismatch model."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "analysis"))
import measure  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402

RAMP_CONVERSIONS = 262144
RAMP_FROM = -1.25
RAMP_TO = 1.25
LONG_SINE = 65536
ACCURATE_RANGE = 1.18
OLDER_MODEL_SAMPLES = 5


def linearity(rows, low=None, high=None):
    """Worst |DNL| and |INL| in LSB from a ramp's code histogram, between two codes or the end codes."""
    codes = np.array([code for _, code, _, _ in rows])
    low = codes.min() + 1 if low is None else low
    high = codes.max() - 1 if high is None else high
    if high - low < 1024:
        raise measure.MeasureError(f"the ramp covers codes {low} to {high} only")
    counts = np.bincount(codes, minlength=measure.CODES)[low:high + 1].astype(float)
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.polyval(np.polyfit(np.arange(len(inl)), inl, 1), np.arange(len(inl)))
    missing = int(np.count_nonzero(counts == 0))
    return float(np.abs(dnl).max()), float(np.abs(inl).max()), missing, low, high, dnl, inl


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
    seed = model_params.run_seed()

    # Block simulations at the corner
    path, parameters, figures = model_params.prepare(folder)
    model_params.print_figures(figures)

    # Slow ramp over the whole range, noise off
    rows = model_run.run(folder, "ramp", path, RAMP_CONVERSIONS,
                         ["mode=ramp", f"conversions={RAMP_CONVERSIONS}", f"from={RAMP_FROM}",
                          f"to={RAMP_TO}", "noise=0"])
    # Judge the accurate range, and print the whole range beside it
    dnl, inl, missing, low, high, dnl_curve, inl_curve = linearity(
        rows, measure.ideal_code(-ACCURATE_RANGE), measure.ideal_code(ACCURATE_RANGE))
    np.savetxt(folder / "linearity.txt", np.column_stack([np.arange(low, high + 1), dnl_curve, inl_curve]),
               header="code dnl_lsb inl_lsb", fmt=["%d", "%.4f", "%.4f"])
    print(f"ramp_codes = {high - low + 1}")
    print(f"dnl_lsb = {dnl:.3f}")
    print(f"inl_lsb = {inl:.3f}")
    print(f"missing_codes = {missing}")
    dnl, inl, missing, *_ = linearity(rows)
    print(f"dnl_full_lsb = {dnl:.3f}")
    print(f"inl_full_lsb = {inl:.3f}")
    print(f"missing_codes_full = {missing}")

    # Long sine, noise on
    long_rows = model_run.sine(folder, "sine_long", path, conversions=LONG_SINE)
    result = model_run.tone(long_rows)
    print(f"long_sndr_db = {result.sndr_db:.3f}")
    print(f"long_sfdr_db = {result.sfdr_db:.3f}")

    # The older per-device mismatch model of the MIM unit, as a sensitivity
    worst = None
    for sample in range(1, OLDER_MODEL_SAMPLES + 1):
        older = folder / f"older_{sample}.params"
        model_params.write(older, model_params.older_mim(parameters, model_params.older_seed(sample)), seed)
        older_rows = model_run.sine(folder, f"sine_older_{sample}", older)
        figure = model_run.tone(older_rows).sndr_db
        print(f"older_model_sndr_{sample}_db = {figure:.3f}")
        worst = figure if worst is None else min(worst, figure)
    print(f"older_model_sndr_db = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model_params.ParameterError) as error:
        sys.exit(f"records: {error}")
