"""The model's block decks, made runnable on the netlists that signoff simulates, and run."""

import re
import subprocess
from pathlib import Path

from titlna.model import ModelError

# the kit's compiled device models, as its own .spiceinit loads them
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doanalyses:|cannot open|could not find|no such",
                   re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def defined_cells(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def prepare(deck, header, netlist, root, out, params=None):
    """Write ``deck`` to ``out`` with the header and netlist included in place of the cells' schematics.

    An include whose every subcircuit the netlist defines is dropped; other relative
    includes are made absolute from the project's root. ``params`` are set by .param lines
    ahead of .end, which ngspice takes over the deck's own.
    """
    deck, header, netlist, root = Path(deck), Path(header), Path(netlist), Path(root)
    for path in (deck, header, netlist):
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    cells = defined_cells(netlist.read_text())
    lines = deck.read_text().splitlines()

    # the header and netlist that lie in the run folder are included by name, so a copy of the folder still runs
    def where(path):
        return path.name if path.resolve().parent == Path(out).resolve().parent else path.resolve()

    body = [lines[0], f".include {where(header)}", f".include {where(netlist)}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = Path(match[1]) if Path(match[1]).is_absolute() else root / match[1]
            if not path.is_file():
                raise ModelError(f"{deck}: included file {match[1]} does not exist")
            own = defined_cells(path.read_text())
            if own and own <= cells:
                continue
            line = f".include {path.resolve()}"
        body.append(line)
    if params:
        ends = [i for i, line in enumerate(body) if line.strip().lower() == ".end"]
        if not ends:
            raise ModelError(f"{deck}: no .end line to set parameters ahead of")
        body[ends[-1]:ends[-1]] = [f".param {name}={value}" for name, value in params.items()]
    Path(out).write_text("\n".join(body) + "\n")
    return Path(out)


def spiceinit(header, folder):
    """A .spiceinit in the run folder that loads the kit's OSDI models next to the header's libraries."""
    libs = re.findall(r"^\s*\.lib\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if not libs:
        raise ModelError(f"{header}: no .lib line to find the kit's models by")
    osdi = Path(libs[0]).parent.parent / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise ModelError(f"{osdi / name}: the kit's compiled model is missing")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, minutes=20):
    """Run ngspice in batch on ``deck`` in ``folder``; any error in its log fails the run."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError as error:
        raise ModelError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{deck}: ngspice ran past {minutes} minutes") from error
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise ModelError(f"{deck}: ngspice failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + log.name}")
    return log
