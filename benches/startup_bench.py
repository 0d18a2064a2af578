"""Command bench startup: the trim search at the corner, then power-on with en following the
supply (reset released inside the ramp, and 200 ns after it) and with en late, each in an ngspice
run of its own at the chosen code, then the figures."""

from benches import decks, startup_post, wake_bench

DECKS = (("startup_on", decks.ROOT / "benches" / "startup.sp"),
         ("startup_reset", decks.ROOT / "benches" / "startup_reset.sp"),
         ("startup_late", decks.ROOT / "benches" / "startup_late.sp"))


def chosen_code(corner):
    """The trim search's code at the corner, as the wake bench takes it."""
    log = corner.run("wake_code", wake_bench.CODE_DECK, may_fail=("flo", "fhi"))
    code = decks.figure(log, "best_code")
    print(f"startup_code = {int(code)}")
    return wake_bench.code_bits(code)


def main():
    corner = decks.Corner()
    bits = chosen_code(corner)
    for name, deck in DECKS:
        corner.run(name, deck, bits)
    return startup_post.main()


if __name__ == "__main__":
    decks.command("startup", main)
