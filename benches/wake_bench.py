"""Command bench wake: the trim search at the corner, then the wake deck at the chosen code."""

from benches import decks, wake_post

CODE_DECK = decks.ROOT / "benches" / "wake_code.sp"
WAKE_DECK = decks.ROOT / "benches" / "wake.sp"


def code_bits(code):
    """The deck parameters b0..b3 of a trim code."""
    if code != int(code) or not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is not one of 0 to 15")
    code = int(code)
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def main():
    corner = decks.Corner()
    code = decks.figure(corner.run("wake_code", CODE_DECK, may_fail=("flo", "fhi")), "best_code")
    print(f"wake_code = {int(code)}")
    corner.run("wake", WAKE_DECK, code_bits(code))
    return wake_post.report(corner.folder)


if __name__ == "__main__":
    decks.command("wake", main)
