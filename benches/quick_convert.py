"""One conversion on the model, printed beside the ideal code."""
import argparse
import pathlib
import sys
import tempfile

import measure
import model_run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vin", type=float, nargs="+", help="differential input in volts")
    parser.add_argument("--params", type=pathlib.Path, help="parameter file, ideal parameters without one")
    parser.add_argument("--noise", action="store_true", help="draw the model's noise")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        rows = model_run.dc(folder, "convert", args.params, args.vin, noise=args.noise)
    for vin, (_, code, _, low) in zip(args.vin, rows):
        print(f"vin = {vin:+.6f} V  code = {code}  ideal = {measure.ideal_code(vin)}  window = {low}..{low + 4}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"quick_convert: {error}")
