# Crossed corners

The locked corners pair fast transistors with high supply and slow transistors with low supply. The
specification's ranges (VDD 1.08 to 1.32 V, -40 to 105 C, every process and passive corner) also
allow the crossings below. Each block's shortest bench ran once at each of them, outside CI:
`python3 tools/crossed.py` (corners in `benches/crossed.toml`; three passes, the line first, then
the VTC after its trim, then the clock, arbiters and converter). All
figures are of the schematic, with the drawn VTC's extracted netlist where the bench runs through
`signoff sim` (vtc_inl, convert, gain); the block decks (vtc_codegain, vdl_line, clkgen_t,
arb_split) run the VTC's schematic. The cells are those of commit a1c92b0.

| corner | process | VDD (V) | T (C) | passives |
|---|---|---|---|---|
| ff_1v08_hot | ff | 1.08 | 105 | bcs |
| ss_1v32_cold | ss | 1.32 | -40 | wcs |
| tt_passives_wcs | tt | 1.2 | 27 | wcs |
| tt_passives_bcs | tt | 1.2 | 27 | bcs |
| sf | sf | 1.2 | 27 | typical |
| fs | fs | 1.2 | 27 | typical |

## Results

| corner | VTC INL % (extracted) | G ps/mV (extracted) | d0 ps (extracted) | code gain, wide (vtc_codegain proxy) | tau wide ps | tau ratio | line offset at tap 8, ps | line latency ns | clkgen setup ps | arbiter offset ps | arbiter split errors, T errors, T settle ps | convert: code error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v08_hot | 0.562 | 0.79 | 664 | 0.472 | 18.23 | 1.985 | -10.34 | 1.346 | 207 | 0.4 to 0.6 | 0, 0, 288 | **2** |
| ss_1v32_cold | 0.325 | 2.90 | 783 | 1.420 | 17.03 | 2.016 | +11.49 | 1.310 | 218 | no value | no value | **2** |
| tt_passives_wcs | 0.024 | 1.77 | 691 | 1.058 | 17.51 | 1.999 | +0.39 | 1.346 | 225 | 0.4 to 0.6 | 0, 0, 294 | 0 |
| tt_passives_bcs | 0.024 | 1.77 | 691 | 1.058 | 17.51 | 1.999 | +0.42 | 1.346 | 204 | 0.4 to 0.6 | 0, 0, 295 | **no operating point** |
| sf | 0.031 | 1.99 | 715 | 1.177 | 17.49 | 2.000 | -1.03 | 1.333 | 204 | no value | no value | 1 |
| fs | 0.027 | 1.57 | 673 | 0.930 | 17.69 | 1.999 | +1.54 | 1.365 | 227 | 0.4 to 0.6 | 0, 0, 300 | 1 |

The proxy reads the VTC's schematic, whose G is about 8 % above the drawn VTC's at typical. The
gain bench (whole converter, drawn VTC) gives a wide code gain of 1.566 and a gain ratio of 2.012 at
ss_1v32_cold; at ff_1v08_hot it found only 2 of its 4 transitions, so it gave no value.

## What failed

- **ff, 1.08 V, 105 C: the VTC's gain collapses** (G 0.79 ps/mV against 1.77 at typical), the code
  gain falls to about 0.45 and convert reads 2 codes out (function allows 1). Cause: the stack's
  clock device has its gate at VDD, so at low supply its source (node A) falls and the fast, hot
  input device leaves saturation; tau does not follow (doc/failures.md, code gain against the
  supply). Listed (signoff/pending, crossed-corners and code-gain-supply).
- **ss, 1.32 V, -40 C: the code gain is 1.57** (gain bench) and convert reads 2 codes out. The
  same supply dependence the other way. Listed.
- **tt with the passives at bcs: the whole converter has no operating point** (dynamic and true
  gmin stepping, source stepping and the transient operating point all failed, convert bench).
  The same circuit converges with the passives at wcs and at typical, and at the locked fast
  corners (bcs). Not run down; listed.
- **arb_split gave no value at ss_1v32_cold and sf**: a measure window of its T-settling check
  ran past the end of the transient (blocksim stops on it), so that bench's clkgen instance moved
  a CLKS edge out of the window there. The whole converter at sf reads at most 1 code out; the
  cause is not run down; listed.
- The line's offset at tap 8 moves by -10.3 and +11.5 ps (about 0.6 wide LSB) at the two supply
  crossings, against 0.4 ps at typical: the offset cells follow tau over process but not fully over
  supply.
- The vdl_line deck's operating point failed at ss_1v32_cold until it got the converter benches'
  10 Gohm shunts (the off load units' channel nodes have no DC path); that is a bench fix, recorded
  in the deck.

What held: the VTC's INL (at most 0.56 %, limit 3 %), tau and the window ratio (1.985 to 2.016),
the clkgen's setup delay (204 to 227 ps), the arbiters where the bench ran, and function at
tt_passives_wcs, sf and fs (at most 1 code). The locked corners stay as they are.
