"""Command bench brownout: the trim search at the corner, then a supply dip below the range with
en high, at the chosen code, and its figures."""

from benches import decks, startup_bench, startup_post

DIP_DECK = decks.ROOT / "benches" / "startup_dip.sp"


def main():
    corner = decks.Corner()
    bits = startup_bench.chosen_code(corner)
    corner.run("startup_dip", DIP_DECK, bits)
    return startup_post.dip_main()


if __name__ == "__main__":
    decks.command("brownout", main)
