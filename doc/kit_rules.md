# Kit rules measured by our own script

Two of the SG13G2 layout rules are measured on the drawn biquad1 by `layout/kit_rules.py`, apart from the kit's DRC. The script reports how far each rule is from failing, so a layout change that eats into a rule shows before it breaks it. `make kit-rules` runs it on `build/gds/biquad1.gds` and fails when that file is missing.

## What is measured

| Rule | Layers (GDS) | Measured figure | Limit |
|---|---|---|---|
| LU.b | Activ 1/0, pSD 14/0, NWell 31/0, nSD:block 7/21, PWell:block 46/21, DigiSub 60/0 | largest distance from any point of N+ Activ in PWell to the nearest substrate tie | 20 um at most |
| M1.e | Metal1 8/0 | smallest space beside a line wider than 0.3 um, run above 1 um | 0.22 um at least |
| M1.f, M2.f to M5.f | Metal1 to Metal5 | the same for lines wider than 10 um, run above 10 um | 0.6 um at least |
| M2.e to M5.e | Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0 | smallest space beside a line wider than 0.39 um, run above 1 um | 0.24 um at least |
| TM2.bR | TopMetal2 134/0, IND 27/0 | smallest space beside a line wider than 5 um outside IND, run above 50 um | 5 um at least |

The rule values and the layer derivations are those of the SG13G2 layout rules as coded in the kit's KLayout DRC deck (sections 5.16 Metal1, 5.17 Metal(n), 5.25 TopMetal2 and 7.2 Latch-up). N+ Activ is Activ outside pSD and nSD:block, PWell is everything outside NWell and PWell:block, and a substrate tie is Activ in pSD in PWell. A wide line is the part of a metal that survives an opening by half the width limit, and the parallel run is the length over which a neighbouring edge faces it.

For LU.b we grow the ties by a circle and search for the smallest radius that covers every N+ point, to the nearest nanometre. The circle is a 256-sided polygon inside the true circle, so a distance can read at most 1.5 nm long at 20 um. For the spacing rules we search to twice the limit beside every wide side, so a clean layout still shows its margin. A space counts with a run above the limit even where it belongs to the same polygon (a notch).

## Output

Each rule prints one line with its worst margin, for example `M1.e: worst margin 0.080 um (space 0.300 um at 10.500, 0.650)`. A negative margin is a violation. A rule with nothing to measure says so (`M1.f: no Metal1 line wider than 10 um`) and passes, unless `--expect` names it. The make target expects LU.b and M5.e, because biquad1 has NMOS devices and MIM capacitors on Metal5.

| Exit code | Meaning |
|---|---|
| 0 | every rule holds |
| 1 | a rule is violated, a needed layer is missing (pSD where N+ Activ exists), or an expected rule found nothing |
| 2 | the GDS is missing, empty, unreadable, has no shapes, or has no single top cell |

## Result on biquad1

`make kit-rules` on the biquad1 that `make layout` drew at commit 2004045 (360.8 by 841.6 um) passes every rule. LU.b has 8.785 um of margin, at N+ Activ 11.215 um from the nearest substrate tie (154.805, 274.774). M5.f has none to spare: a Metal5 space of exactly 0.600 um beside a plate wider than 10 um (172.600, 13.020), which the rule allows. No other Metal1 to Metal5 space beside a wide line is under twice its limit, and there is no TopMetal2 line wider than 5 um. The run took 4 s with the layout.

## Checks against the kit's deck

On a trial GDS of kit PCells (two nmos, one ptap1, a pmos with ntap1, two cmim and a Metal1 pair 0.2 um apart), the script and the kit's DRC (`run_drc.py`, tables latchup, metal1 and metaln) both flagged LU.b and M1.e, and nothing else of these rules. Note that the kit's M1.e check did not flag two wide Metal1 lines 0.2 um apart in a second trial, only a wide and a narrow line at the same space. Our script reports both, so it is not a copy of the deck and can catch more than it. These trials were run once on throw-away layouts and are not kept.
