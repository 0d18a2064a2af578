"""Command bench powerdown: the filter's sleep with wake_ctrl in d_cosim, and the controller's
dvdd current with its routed netlist as transistors."""

import os
import sys
from pathlib import Path

from benches import decks, model_bench

FILTER_DECK = decks.ROOT / "benches" / "powerdown.sp"
CONTROLLER_DECK = decks.ROOT / "benches" / "cells" / "wake_ctrl_idd.sp"
FILTER_FIGURES = ("idd_filter_ua", "hold_sleep_mv", "hold_dc_mv", "hold_error_mv",
                  "vcmfb_hold_error_mv")


def total_current(filter_ua, controller_ua):
    """Power-down current of the whole circuit, vdd and dvdd, in uA."""
    for name, value in (("filter", filter_ua), ("controller", controller_ua)):
        if value < 0:
            raise ValueError(f"the {name} supply sources current ({value} uA): a sign is wrong")
    return filter_ua + controller_ua


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = decks.netlist_cells(netlist)
    model_bench.spiceinit(folder, Path(header).read_text())

    filter_log = model_bench.run_deck(folder, "powerdown_filter",
                                      decks.compose(FILTER_DECK, header, netlist, cells))
    for line in filter_log.splitlines():
        if line.startswith(("node ", "line ", "power-down state", "holds closed")):
            print(line)
    filter_figures = {name: decks.figure(filter_log, name) for name in FILTER_FIGURES}

    controller_log = model_bench.run_deck(folder, "powerdown_controller",
                                          decks.compose(CONTROLLER_DECK, header, netlist, cells))
    controller_ua = decks.figure(controller_log, "idd_ctrl_ua")

    for name, value in filter_figures.items():
        print(f"{name} = {value:.6g}")
    print(f"idd_ctrl_ua = {controller_ua:.6g}")
    print(f"idd_ua = {total_current(filter_figures['idd_filter_ua'], controller_ua):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model_bench.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        sys.exit(1)
