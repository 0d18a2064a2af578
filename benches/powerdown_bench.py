"""Command bench powerdown: the filter's sleep with wake_ctrl in d_cosim, and the controller's
dvdd current with its routed netlist as transistors, reset released and reset held."""

from benches import decks

FILTER_DECK = decks.ROOT / "benches" / "powerdown.sp"
CONTROLLER_DECK = decks.ROOT / "benches" / "wake_ctrl_sleep.sp"
FILTER_FIGURES = ("idd_filter_ua", "hold_sleep_mv", "hold_settled_mv", "hold_recovered_mv", "hold_dc_mv",
                  "hold_error_mv", "vcmfb_hold_error_mv")


def total_current(filter_ua, controller_ua):
    """Power-down current of the whole circuit, vdd and dvdd, in uA."""
    for name, value in (("filter", filter_ua), ("controller", controller_ua)):
        if value < 0:
            raise ValueError(f"the {name} supply sources current ({value} uA): a sign is wrong")
    return filter_ua + controller_ua


def controller_asleep(woke_v, asleep_v, supply_v):
    """The controller's run must wake the filter and put it back to sleep before its current
    counts as the power-down current."""
    if woke_v < 0.9 * supply_v:
        raise ValueError(f"filter_en reached only {woke_v:.3g} V of {supply_v:.3g} V on the wake")
    if asleep_v > 0.1 * supply_v:
        raise ValueError(f"filter_en at {asleep_v:.3g} V during the sleep, not low")


def controller_current(released_ua, held_ua):
    """The worse of the controller's two power-down states, reset released and reset held."""
    for name, value in (("reset released", released_ua), ("reset held", held_ua)):
        if value < 0:
            raise ValueError(f"the controller sources current with {name} ({value} uA)")
    return max(released_ua, held_ua)


def controller_held(filter_en_v, ready_v, supply_v):
    """The controller held in reset must keep its outputs low."""
    for name, value in (("filter_en", filter_en_v), ("ready", ready_v)):
        if value > 0.1 * supply_v:
            raise ValueError(f"{name} reached {value:.3g} V with reset held")


def main():
    corner = decks.Corner()
    filter_log = corner.run("powerdown_filter", FILTER_DECK)
    for line in filter_log.splitlines():
        if line.startswith(("node ", "line ", "power-down state", "holds closed")):
            print(line)
    filter_figures = {name: decks.figure(filter_log, name) for name in FILTER_FIGURES}

    controller_log = corner.run("powerdown_controller", CONTROLLER_DECK)
    controller_asleep(*(decks.figure(controller_log, name)
                        for name in ("filter_woke_v", "filter_en_asleep_v", "supply_v")))
    controller_held(*(decks.figure(controller_log, name)
                      for name in ("reset_filter_en_v", "reset_ready_v", "supply_v")))
    released_ua = decks.figure(controller_log, "idd_ctrl_ua")
    held_ua = decks.figure(controller_log, "idd_ctrl_reset_ua")
    controller_ua = controller_current(released_ua, held_ua)

    for name, value in filter_figures.items():
        print(f"{name} = {value:.6g}")
    print(f"idd_ctrl_released_ua = {released_ua:.6g}")
    print(f"idd_ctrl_held_ua = {held_ua:.6g}")
    print(f"idd_ctrl_ua = {controller_ua:.6g}")
    print(f"idd_ua = {total_current(filter_figures['idd_filter_ua'], controller_ua):.6g}")


if __name__ == "__main__":
    decks.command("powerdown", main)
