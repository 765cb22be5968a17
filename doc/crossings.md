# Crossings

The four sign-off corners cover slow and cold (ss_cold). Before the corners count as closed, each block's shortest
bench was also run at the crossings that the specification's ranges allow: fast MOS hot at low supply, and the
passives against the transistors. `make crossings` runs them from sweeps/crossings.toml, which adds the three
corners to signoff/larmod.toml, so `signoff sim` also prints each row's verdict there. CI does not run them.

| crossing | MOS | supply | temp | rppd, cap_cmim |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_passives_fast | ss | 1.08 V | 105 C | bcs |
| ff_passives_slow | ff | 1.32 V | -40 C | wcs |

## Results

Schematic, `make crossings` at commit 9379587 (2026-12-21). The cmp and dac1 benches ran without mismatch here,
so they show the decision times and that the benches work, not the sigma rows.

| bench: figure (limit) | ff_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|
| ol1: UGF (>= 120 MHz) | 170.3 | 154.1 | 266.6 |
| ol1: phase margin (>= 50 deg) | 62.7 | 63.9 | 60.5 |
| ol1: DC gain (>= 50 dB) | 57.3 | 58.5 | 67.4 |
| ol1: CM phase margin (>= 45 deg) | 56.1 | 49.6 | 56.9 |
| ol2: phase margin (>= 50 deg) | 59.6 | 62.4 | 57.6 |
| ol2: CM phase margin (>= 45 deg) | 57.4 | 47.4 | 60.1 |
| cmp: clocked decision at 1 mV (ns) | 0.68 | 1.08 | 0.46 |
| cmp: self-timed decision at 2 mV (ns) | 0.46 | 0.73 | 0.29 |
| cmp: self-timed loop period (ns) | 3.36 | 4.66 | 1.91 |
| rc: RC1 at code 16 (ns), code picked | 13.83, 27 | 13.80, 27 | 20.05, 7 |

Every row holds at every crossing. The thinnest margins are the common-mode loops with slow MOS against fast
passives (ol1 49.6 deg, ol2 47.4 deg against 45). The trim array reaches each crossing's RC with room: the fastest
RC here (13.80 ns) needs code 27 of 31. The test-mode rows were not run at the crossings, since the trim bench is
not yet in CI (signoff/pending).
