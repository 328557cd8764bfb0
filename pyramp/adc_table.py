# ------------------------------------------------------------------------------
# adc_table.py  summary of one whole-converter run
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

FRAMES = (
    ("0.30 V, rising", "code_030_up", "ideal_030"),
    ("0.60 V, rising", "code_060_up", "ideal_060"),
    ("0.90 V, rising", "code_090_up", "ideal_090"),
    ("0.90 V, falling", "code_090_down", "ideal_090"),
    ("0.60 V, falling", "code_060_down", "ideal_060"),
    ("0.30 V, falling", "code_030_down", "ideal_030"),
    ("VIN33 1.0 V", "code_hv_1v0", "ideal_030"),
    ("VIN33 2.0 V", "code_hv_2v0", "ideal_060"),
    ("VIN33 3.0 V", "code_hv_3v0", "ideal_090"),
)
RAILS = (("VDDA", "code_vdda", 1023), ("ground", "code_ground", 0),
         ("VIN33 3.6 V", "code_hv_high", 1023), ("VIN33 0.3 V", "code_hv_low", 0))
OTHERS = ("trim", "ftrim", "idd_ua", "error_lsb", "error_hv_lsb", "rail_errors", "hv_rail_errors", "cal_fail")


class RunLogError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of an ngspice log; the last one of a name wins."""
    path = Path(path)
    if not path.is_file():
        raise RunLogError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                continue
    wanted = [name for _, code, ideal in FRAMES for name in (code, ideal)]
    wanted += [code for _, code, _ in RAILS] + list(OTHERS)
    missing = sorted(set(wanted) - set(figures))
    if missing:
        raise RunLogError(f"{path}: no figure for {', '.join(missing)}")
    return figures


def table(figures):
    lines = [f"{'Input':<16} {'Code':>6} {'Ideal':>8} {'Error, LSB':>11}"]
    for label, code, ideal in FRAMES:
        error = figures[code] - figures[ideal]
        lines.append(f"{label:<16} {figures[code]:>6.0f} {figures[ideal]:>8.2f} {error:>+11.2f}")
    for label, code, ideal in RAILS:
        lines.append(f"{label:<16} {figures[code]:>6.0f} {ideal:>8d} {figures[code] - ideal:>+11.2f}")
    lines.append("")
    lines.append(f"Trim code             {figures['trim']:.0f}")
    lines.append(f"Fine trim code        {figures['ftrim']:.0f}")
    lines.append(f"Supply current, uA    {figures['idd_ua']:.1f}")
    lines.append(f"Worst error, LSB      {figures['error_lsb']:.2f}")
    lines.append(f"Worst VIN33 error     {figures['error_hv_lsb']:.2f}")
    lines.append(f"Rail errors           {figures['rail_errors']:.0f}")
    lines.append(f"VIN33 rail errors     {figures['hv_rail_errors']:.0f}")
    lines.append(f"cal_fail              {figures['cal_fail']:.0f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m pyramp.adc_table RUN_LOG", file=sys.stderr)
        return 2
    try:
        figures = read_figures(argv[1])
    except RunLogError as error:
        print(f"adc_table: {error}", file=sys.stderr)
        return 1
    print(f"Whole converter, {argv[1]}")
    print(table(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
