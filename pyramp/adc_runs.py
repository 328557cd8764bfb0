# ------------------------------------------------------------------------------
# adc_runs.py  one line a whole-converter run, failures too
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

from pyramp.spice import figures

COLUMNS = ("trim", "error_lsb", "cal_fail", "frame_errors", "cosim_behind_steps", "cosim_past_events")


def summary(folder):
    """Figures of one adc run folder from its log and its posts; absent ones are None."""
    folder = Path(folder)
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            values.update(figures(path.read_text(errors="replace")))
    return {name: values.get(name) for name in COLUMNS}


def broken(row):
    """A run that gave no figure, failed its calibration or broke a frame."""
    if any(value is None for value in row.values()):
        return True
    return row["cal_fail"] != 0 or row["frame_errors"] != 0 or row["cosim_past_events"] != 0


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m pyramp.adc_runs RUN_FOLDER ...", file=sys.stderr)
        return 2
    width = max(len(Path(folder).name) for folder in argv[1:])
    print(f"{'Run':<{width}}  " + "  ".join(f"{name:>18}" for name in COLUMNS))
    failures = []
    for folder in argv[1:]:
        row = summary(folder)
        cells = ["-" if value is None else f"{value:g}" for value in row.values()]
        print(f"{Path(folder).name:<{width}}  " + "  ".join(f"{cell:>18}" for cell in cells))
        if broken(row):
            failures.append(Path(folder).name)
    print(f"{len(argv) - 1} runs, {len(failures)} broken" + (f": {', '.join(failures)}" if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
