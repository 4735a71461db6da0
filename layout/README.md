# Layout checks

Two rules of the kit are measured a second time on the core's GDS by scripts of the project's own, as the specification asks. Each script reads one cell and everything below it, flattened, and prints every violation with its place in um.

| Script | Rule |
|---|---|
| `latchup.py GDS CELL` | LU.b: every part of an N+ active area outside an NWell lies within 20 um of a substrate tie |
| `wide_spacing.py GDS CELL [--layers Metal1,Metal2]` | M1.e, M1.f, M2.e to M5.f and TM2.bR: the space beside a wide line over a long parallel run |

Both need only the `klayout` Python module, from the kit's Python or from PyPI, and give the same results with either.

## Exit status

| Status | Meaning |
|---|---|
| 0 | the cell is clean |
| 1 | at least one violation, each printed on its own line |
| 2 | the check cannot run: the file is missing or unreadable, the cell is missing, a layer name is unknown, or the cell has none of the layers that the check measures |

A check that cannot run is a failure, never a pass.

## Rules

| Rule | Layer | Line wider than | Parallel run over | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The values are those of the kit's DRC deck, in `libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json` (keys LU_b, M1_e, M1_e_w, M1_e_cr, M1_f, Mn_e, Mn_f and TM2_bR with their _w and _cr companions), which agree with `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json`, the file that `run_drc.py` reads first. The layer numbers are those of `libs.tech/klayout/tech/sg13g2.lyp`.

A wide line is what remains of a layer after an opening by half the width, as in the kit's rule decks `beol/5_16_metal1.drc`, `beol/5_17_metaln.drc` and `beol/5_25_topmetal2.drc`. The space is measured from every shape of the layer to the wide lines, so a narrow neighbour, a second wide line and a notch of the wide line itself all count. The measurement runs without shielding, and a place where two wide lines face each other is printed once.

N+ active is Activ without pSD and nSD:block, and a substrate tie is Activ with pSD, both outside NWell and PWell:block, as in the kit's `ihp-sg13g2.drc`.

## Differences from the kit's deck

The project's LU.b is stricter than the kit's in three ways. The kit passes a whole N+ area once any part of it reaches a tie, while this script flags the part that lies beyond 20 um. The reach is round, a 64-sided polygon inside the 20 um circle, so it may fall short by up to 24 nm but never reaches further. A P+ area counts as a tie only where a contact lands on it.

The kit's deck measures each wide-line rule from the layer to its wide lines with KLayout's default shielding. A wide line and the layer share the wide line's edge, and that edge shields a second wide line beside it, so the deck passes two wide lines drawn closer than the rule allows. In a scratch run of the kit's deck with the options of `make drc`, which is not kept, two Metal1 lines 0.5 um wide and 0.2 um apart and two Metal3 plates of 12 um by 12 um 0.4 um apart passed, while a 0.4 um line 0.4 um from such a plate failed M3.f. This script flags all three.

The kit runs TM2.bR only as a recommended rule and leaves inductor areas out of it. This script always runs it, everywhere.
