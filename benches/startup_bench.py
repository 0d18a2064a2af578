"""Command bench startup: power-on with en following the supply, and with en late, each in an
ngspice run of its own, then the start-up figures."""

import sys

from benches import decks, model_bench, startup_post

DECKS = (("startup_on", decks.ROOT / "benches" / "startup.sp"),
         ("startup_late", decks.ROOT / "benches" / "startup_late.sp"))


def main():
    corner = decks.Corner()
    for name, deck in DECKS:
        corner.run(name, deck)
    return startup_post.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
