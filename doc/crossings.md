# Crossings

The sign-off corners pair slow with cold, low supply and weak passives, and fast with hot, high supply and strong passives. The specification also asks that each block's shortest bench runs once at the crossings its ranges allow, outside CI. We run the whole-circuit benches startup, loop, main, comply and gm of signoff/needlebias.toml at six crossings, with the limits of the specification. The configuration is crossings/needlebias_crossings.toml. It is kept out of signoff/ because CI runs every configuration there.

## Running

```
make crossings
```

`make crossings` runs `signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/latest -j 2`, which takes about 3 minutes on two cores. signoff copies the cell netlists once at the start of a run, so every bench in one run sees the same circuit even while circuit/ is being edited. The run folder keeps those copies (netlists/), each bench's decks and logs (spec/BENCH/CORNER/), and spec/table.md and spec/values.csv.

## Crossings

| Name | Process | Supply | Temperature | rppd and cap_cmim |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 85 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_cold_high | ss | 1.32 V | 0 C | wcs |
| ff_cold_high | ff | 1.32 V | 0 C | bcs |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

The last two put the passives against the transistors. Note that ss_cold_bcs still meets the specification's description of the compliance point (1.08 V, slow, 0 C), so the compliance row is binding there and printed only at the other five.

## What the benches do at a crossing

Every bench except comply first runs the production trim search at 27 C with the crossing's process, supply and passives, and then works at that code. gm measures the replica at the crossing's own temperature. The main bench's absolute currents still move with the corner, because the trim holds gm and not current, so only its ratio figure (main_corners) is judged here. The comply bench sweeps every trim code and judges the one nearest 175 uA at 0.6 V. Where even code 0 gives more than 175 uA, the figure is taken at that higher current.

## Runs

| Run | Command | Circuits |
|---|---|---|
| X1 | `signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/x1 -j 6` | commit 59f6e18 |
| C1 | the same configuration, out folder run1 | commit 5cbf0c7, the first whole circuit |

## Results

Limits are the specification's: startup at most 5 us, loop_pm at least 55 deg, loop_polarity 1, main_corners at most 3%, compliance at most 2% at 175 uA, gm_trimmed 90 to 110 uS. Run X1, verdict SIGNOFF PASS:

| Crossing | startup (us) | loop_pm (deg) | polarity | main_corners (%) | compliance (%) | gm (uS) |
|---|---|---|---|---|---|---|
| ss_hot_low | 3.278 | 83.95 | 1 | 0.065 | 1.862 | 97.85 |
| ff_hot_low | 1.835 | 77.73 | 1 | 1.498 | 1.922 | 98.13 |
| ss_cold_high | 4.644 | 84.40 | 1 | 0.032 | 1.727 | 102.53 |
| ff_cold_high | 3.820 | 78.16 | 1 | 0.079 | 1.816 | 100.40 |
| ss_cold_bcs | 1.802 | 78.80 | 1 | 0.055 | 1.680 (binding) | 101.97 |
| ff_hot_wcs | 4.643 | 84.36 | 1 | 2.009 | 1.973 | 96.46 |

Every row holds at every crossing. Start-up has the least margin at 1.32 V (4.64 us at ss_cold_high and ff_hot_wcs), because the figure counts from the moment the supply passes 1.08 V, 1.8 us before the 10 us ramp ends, and the reference filter then settles a step of about 9 mV in pg with its 0.8 us time constant. main_corners at ff_hot_wcs (2.01%) is the other thin one.

## Misses

Run C1, on the first whole circuit, missed main_corners at ff_hot_wcs with 3.186%. In the low range the reference unit drains sat at 0.138 V and the output unit drains at 0.175 V, and with the units in weak inversion at 85 C the outputs ran 2.7% above the reference slices. The crossing is worse than ff_hot because main keeps trim code 8, which with wcs passives leaves the units about 25% lower in current. The degenerated vcas diode (doc/failures.md, low range high at ff_hot) brought it to 2.009% in run X1. C1 also read compliance at 2.22% and 2.10% at ff_hot_low and ff_hot_wcs, where the specification does not hold compliance. There the current fell smoothly from 1.0 V to 0.3 V with no knee, which is the output resistance of the minimum-length cascodes when hot. X1 reads 1.92% and 1.97% there.

## Supply ramps

The startup row holds a 10 us supply ramp, and the project's own row startup_fast_ramp a 1 us ramp, both at every sign-off corner in CI. A 100 us ramp takes about 4 minutes a corner, so it runs outside CI, in crossings/needlebias_ramps.toml (`make ramps`), with the same bench and the same CML loads. Each figure is the slowest of the four cases (both ranges, codes 0 and 31), counted from the moment vdd passes 1.08 V.

| Run | Circuits | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|---|
| R1 | the circuits of this record's commit, array extracted | 1.118 | 0.000 | 7.135 (low range, code 0) |

At ss_cold the supply ends its ramp at 1.08 V, so every output has settled by the time it passes 1.08 V. At ff_hot the supply rises for another 18 us, and the low range at code 0 moves 1.7% with it, so it enters its band only at about 1.15 V. The other three cases there take 4.47 to 4.73 us. doc/failures.md has the cause, and the row stays in signoff/pending.

## Not run here

The dnl, match, iq, noise, rangesw and model benches, the block benches in bench/blocks/, mismatch samples and the extracted array were not run at the crossings. tt, ss_cold and ff_hot are in the sign-off run and not repeated here.
