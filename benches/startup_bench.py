"""Command bench startup: power-on with en following the supply (reset released inside the ramp,
and 200 ns after it) and with en late, each in an ngspice run of its own, then the figures."""

from benches import decks, startup_post

DECKS = (("startup_on", decks.ROOT / "benches" / "startup.sp"),
         ("startup_reset", decks.ROOT / "benches" / "startup_reset.sp"),
         ("startup_late", decks.ROOT / "benches" / "startup_late.sp"))


def main():
    corner = decks.Corner()
    for name, deck in DECKS:
        corner.run(name, deck)
    return startup_post.main()


if __name__ == "__main__":
    decks.command("startup", main)
