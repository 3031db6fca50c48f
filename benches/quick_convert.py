"""One conversion on the model, printed beside the ideal code."""
import argparse
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "analysis"))
import measure  # noqa: E402
import model_run  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vin", type=float, nargs="+", help="differential input in volts")
    parser.add_argument("--params", type=pathlib.Path, help="parameter file, ideal parameters without one")
    parser.add_argument("--noise", action="store_true", help="draw the model's noise")
    parser.add_argument("--static", action="store_true",
                        help="hold dem_en low, so that every level takes its upper elements from element 0")
    args = parser.parse_args()

    # Resolve the file here, because the model runs in a folder of its own.
    params = args.params.resolve() if args.params else None
    with tempfile.TemporaryDirectory() as folder:
        rows = model_run.dc(folder, "convert", params, args.vin, noise=args.noise,
                            extra=[f"dem_en={0 if args.static else 1}"])
    for vin, (_, code, _, low) in zip(args.vin, rows):
        print(f"vin = {vin:+.6f} V  code = {code}  ideal = {measure.ideal_code(vin)}  window = {low}..{low + 4}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"quick_convert: {error}")
