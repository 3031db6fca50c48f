"""Sine record on the model, parameterised from block simulations at the run's corner."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "analysis"))
import measure  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402

# Comparator offset forced onto the sine record, three times the offset row's sigma
FORCED_OFFSET_MV = 24.0


def window_position(rows, offset):
    """Worst |x - k| in coarse LSB over a record, less the comparator's SAR offset."""
    worst = 0.0
    for _, _, held, low in rows:
        position = (held + measure.FULL_SCALE) / measure.COARSE_LSB
        worst = max(worst, abs(position - (low + 2)))
    return worst - abs(offset) / measure.COARSE_LSB


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"

    # Block simulations at the corner and sample
    path, parameters, figures = model_params.prepare(folder)
    model_params.print_figures(figures)

    # Sine record and its spectrum
    rows = model_run.sine(folder, "sine", path)
    result = model_run.tone(rows)
    print(f"tone_bin = {result.tone_bin}")
    print(f"tone_dbfs = {result.tone_dbfs:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")

    # Repeat the record with the chopper held in its + state
    unchopped = model_run.sine(folder, "sine_unchopped", path, extra=["chop_en=0"])
    print(f"sndr_unchopped_db = {model_run.tone(unchopped).sndr_db:.3f}")

    # Repeat it with every level taking its upper elements from element 0
    static = model_run.sine(folder, "sine_static", path, extra=["dem_en=0"])
    print(f"sndr_static_db = {model_run.tone(static).sndr_db:.3f}")

    # Repeat it with a draw at the kit's older per-device figure added to every DAC unit
    seed = model_params.older_seed(model_params.run_seed())
    older = folder / "older_mim.params"
    model_params.write(older, model_params.older_mim(parameters, seed), model_params.run_seed())
    older_rows = model_run.sine(folder, "sine_older_mim", older)
    print(f"older_mim_seed = {seed}")
    print(f"sndr_older_mim_db = {model_run.tone(older_rows).sndr_db:.3f}")

    # Window position over the record, noise off so that only the offset moves k
    quiet = model_run.sine(folder, "sine_quiet", path, noise=False)
    print(f"window_position_lsb = {window_position(quiet, parameters['offset_sar']):.4f}")
    print(f"window_position_noisy_lsb = {window_position(rows, parameters['offset_sar']):.4f}")

    # Comparator offset forced to either sign
    worst = None
    for sign, label in ((1, "plus"), (-1, "minus")):
        forced = model_run.sine(folder, f"sine_offset_{label}", path,
                                extra=[f"offset_mv={sign * FORCED_OFFSET_MV}"])
        figure = model_run.tone(forced).sndr_db
        print(f"sndr_offset_{label}_db = {figure:.3f}")
        worst = figure if worst is None else min(worst, figure)
    print(f"sndr_offset_db = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model_params.ParameterError) as error:
        sys.exit(f"sine: {error}")
