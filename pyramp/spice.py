# ------------------------------------------------------------------------------
# spice.py  corner decks for command benches and their figures
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ERROR = re.compile(r"^\s*error[:\s]", re.IGNORECASE)


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
class Corner:
    """The corner header and the configured cells' netlist that signoff hands a command."""

    def __init__(self, header=None, netlist=None):
        header = header or os.environ.get("SIGNOFF_HEADER")
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.cells = subcircuits(self.netlist.read_text())

    def deck(self, source):
        """The deck at source with the corner header and netlist in place of its own cells.

        An included file whose subcircuits the netlist already holds is dropped,
        as signoff drops a deck's own copies of the configured cells.
        """
        lines = (ROOT / source).read_text().splitlines()
        title, body = lines[0], []
        for line in lines[1:]:
            match = INCLUDE.match(line)
            if match:
                included = ROOT / match.group(1)
                if not included.is_file():
                    raise SimulationError(f"{source}: {match.group(1)} not found")
                defined = subcircuits(included.read_text())
                if defined and defined <= self.cells:
                    continue
                line = f".include {included}"
            body.append(line)
        text = "\n".join([title, f".include {self.header}", f".include {self.netlist}", *body]) + "\n"
        return text.replace("$ROOT", str(ROOT))


def subcircuits(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(corner, source, folder, minutes=30):
    """Run one deck in its own folder and return the figures that it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(corner.deck(source))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    # Standard error goes to a file of its own. ngspice buffers standard
    # output, so a note on standard error can land in the middle of a figure.
    log = folder / "run.log"
    notes = folder / "run.err"
    try:
        with open(log, "w") as output, open(notes, "w") as errors:
            process = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                     stderr=errors, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{source}: no result in {minutes} minutes") from None
    if process.returncode != 0:
        raise SimulationError(f"{source}: ngspice exited with {process.returncode}, see {log}")
    texts = {path: path.read_text(errors="replace") for path in (log, notes)}
    for path, text in texts.items():
        failures = [line for line in text.splitlines() if ERROR.match(line)]
        if failures:
            raise SimulationError(f"{source}: {failures[0].strip()} (see {path})")
    return figures(texts[log])


def figures(text):
    result = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            result[match.group(1)] = float(match.group(2))
    return result


def need(values, *names, source=""):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source}: no figure {', '.join(missing)}")
    return [values[name] for name in names]
