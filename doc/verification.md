# Verification notes

These notes cover what CI does not show by itself: the spike-time sigma budget, the records that run outside CI, and how the long benches were shortened.

## Spike-time sigma

The untrimmed sigma at 1 nA is set by the comparator's trip level and by the charge that the node must lose before it trips. The match bench was run during design with two extra measures on each sample, the node level at the trip and the ramp slope between 20 and 60 us, which separate the two. The budget below is from 30 samples at fast_hot on the schematic of the final sizes. The input pair's share is estimated from single-device runs of pfet_01v8_lvt (60 devices a size at tt_mm and ff_mm), and the rest of the trip-level spread is what remains of the measured total.

| Contributor | Spread | Spike time |
|---|---|---|
| Input pair threshold, two W=10 L=2 halves a side | about 2.1 mV | 0.43% |
| Loads, output stage and CMFB, referred to the node | about 2.2 mV | 0.45% |
| Gate charge of the input pair, seen as a slope spread | 0.16% | 0.16% |
| Total measured, trip level 3.0 mV | | 0.665% |

`make sigma` runs the match bench over 200 fixed-seed samples of the schematic at each corner and writes doc/sigma.md. The record there gave 0.600% at typical, 0.587% at slow_cold and 0.614% at fast_hot. The specification's limit is 1%, and the design target of 0.6% is missed by 0.014% at fast_hot, so it is listed in signoff/pending. The loads are the next place to gain, but larger loads move the CMFB's vcmfb pole, which its compensation was drawn for.

## Records outside CI

| Command | Writes | What it runs |
|---|---|---|
| `make sigma` | doc/sigma.md | match bench, 200 samples, three corners, schematic |
| `make crossings` | doc/crossings.md | the four block benches of signoff/blocks.toml at five crossing corners (benches/crossings.toml), drawn blocks extracted |
| `make times` | doc/run_times.md | reads the run folders of the last `make check` |

The crossing corners are ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, ff at 1.98 V and -20 C, ss at 1.62 V and -20 C with the passives low, and ff at 1.98 V and 85 C with the passives high.

## Bench run times

The spike and dark benches simulate one channel, once for each photocurrent, where they first simulated two or three channels together for the whole of the longest transient. In a `signoff sim` of the spike bench at fast_hot on the same netlist during design, the run went from about 230 s to 52 s, and the errors moved from 2.361% to 2.368% at 100 nA and from 4.735% to 4.736% at 300 nA. The 1 nA transient keeps its 10 ns step. A run at typical with 50 ns moved the 1 nA spike time by 0.03% (93.815 against 93.846 us) and saved 16 s of 82 s, which is not worth the loss. The ripple bench's transients end at 14 us rather than 16 us, 1 us after the latest spike at slow_cold.
