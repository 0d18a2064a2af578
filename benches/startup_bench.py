"""Command bench startup: power-on with en following the supply, and with en late, each in an
ngspice run of its own, then the start-up figures."""

import os
import sys
from pathlib import Path

from benches import decks, model_bench, startup_post

DECKS = (("startup_on", decks.ROOT / "benches" / "startup.sp"),
         ("startup_late", decks.ROOT / "benches" / "startup_late.sp"))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = decks.netlist_cells(netlist)
    model_bench.spiceinit(folder, Path(header).read_text())
    for name, deck in DECKS:
        model_bench.run_deck(folder, name, decks.compose(deck, header, netlist, cells))
    return startup_post.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
