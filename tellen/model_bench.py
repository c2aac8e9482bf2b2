"""Model bench: the corner's training run, its curves written beside the run, and the model's figures."""

import sys

from tellen import bench, measure, model, training
from tellen.bench import BenchError
from tellen.loops import CurvesError


def run_folder(folder):
    """The run folder as the curves name it: relative to the project, or not at all outside it."""
    try:
        return f" in {folder.resolve().relative_to(bench.ROOT)}"
    except ValueError:
        return ""


def main():
    corner = bench.Corner()
    trained = training.train(corner)
    note = f"measured by the model bench (python3 -m tellen.model_bench){run_folder(corner.dir)}"
    training.write_curves(corner.dir / "curves.json", {"note": note, **trained.curves})
    bench.emit({**training.figures(trained), "cpu_s": bench.cpu_seconds()})
    print(f"note: eye_width_1e12_ui is an estimate from peak-distortion analysis of the transistor pulse "
          f"responses, less {model.RJ_RMS * 1e12:g} ps rms random jitter at {model.ERROR_RATE:g} "
          f"(2 x {model.q_of(model.ERROR_RATE):.2f} sigma), the duty error left after trim, and driver-rail ripple "
          f"from {trained.ripple_source} turned into jitter through the driver's measured delay against VDDDRV")
    return 0


def run_bench():
    try:
        return main()
    except (BenchError, CurvesError, measure.MeasureError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run_bench())
