"""Decks for command benches: a bench deck with the corner's header and netlist, run and read."""

import math
import os
import re
import sys
from pathlib import Path

from benches import model_bench

ROOT = Path(__file__).resolve().parent.parent


class Corner:
    """The corner that signoff gives a command bench: header, netlist, run folder and its cells.

    It writes the folder's ngspice start-up file, and run() runs a bench deck composed for it.
    """

    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.cells = netlist_cells(self.netlist)
        model_bench.spiceinit(self.folder, Path(self.header).read_text())

    def run(self, name, deck, params=None, may_fail=()):
        text = compose(deck, self.header, self.netlist, self.cells)
        if params:
            text = set_params(text, params)
        return model_bench.run_deck(self.folder, name, text, may_fail)


def netlist_cells(netlist):
    """Names of the subcircuits that the corner's netlist brings."""
    return {name.lower() for name in
            re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}


def compose(deck, header, netlist, cells):
    """A bench deck with the corner's header and cells, its own includes written out in full.

    The netlist brings every library cell and the extracted biquad1, so their files are dropped.
    Other cells files are included by absolute path, bench files are inlined, and $ROOT is the
    project's root.
    """
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        body.extend(_expand(line, cells))
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"
    return text.replace("$ROOT", str(ROOT))


def set_params(text, values):
    """The deck with each named .param value replaced; each name must be set exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=\S+", re.M | re.I)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value}", text)
        if count != 1:
            raise ValueError(f"parameter {name} is set {count} times in the deck, not once")
    return text


def _expand(line, cells):
    fields = line.split()
    if not fields or fields[0].lower() != ".include":
        return [line]
    target = fields[1].strip('"')
    if target.startswith("cells/") and Path(target).stem.lower() in cells:
        return []
    if target.startswith("benches/"):
        out = []
        for inner in (ROOT / target).read_text().splitlines():
            out.extend(_expand(inner, cells))
        return out
    return [f".include {ROOT / target}"]


def figure(log, name):
    """The one 'name = number' line of a log; missing, repeated or not finite is an error."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise model_bench.SimulationError(f"{name} printed {len(values)} times")
    number = float(values[0])
    if not math.isfinite(number):
        raise model_bench.SimulationError(f"{name} is {values[0]}")
    return number


def command(name, main):
    """Run a command bench's main and exit with its status; a failed run exits 1 with its reason."""
    try:
        sys.exit(main())
    except (model_bench.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
