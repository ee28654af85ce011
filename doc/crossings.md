# Crossings

The sign-off corners pair slow with cold, low supply and weak passives, and fast with hot, high supply and strong passives. The specification also asks that each block's shortest bench runs once at the crossings its ranges allow, outside CI. We run the whole-circuit benches startup, startup_fast, loop, main, comply, gm and xtalk of signoff/needlebias.toml at six crossings, with the limits of the specification. The configuration is crossings/needlebias_crossings.toml. It is kept out of signoff/ because CI runs every configuration there.

## Running

```
make crossings
```

`make crossings` runs `signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/latest -j 2`; run X4 of the same configuration took 10 minutes on five cores. signoff copies the cell netlists once at the start of a run, so every bench in one run sees the same circuit even while circuit/ is being edited. The run folder keeps those copies (netlists/), each bench's decks and logs (spec/BENCH/CORNER/), and spec/table.md and spec/values.csv.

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
| X5 | `signoff run crossings/needlebias_crossings.toml --out build/runs/X5 -j 4`, 25 minutes on four cores, and X5b, `signoff sim crossings/needlebias_crossings.toml xtalk --corner ss_cold_high` with the xtalk bench mended | the circuits of run S9 (each sink's own cascode bias and the charge balance on nmir), array extracted |
| X4 | `signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/x4 -j 5`, 10 minutes on five cores | the circuits of run S8 (the OTA's start-up pair), array extracted |
| X3 | `signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/x3 -j 5`, 9 minutes on five cores | the circuits of run S6 (range-step kick, trim target G/gm 1.0327), array extracted |
| X2 | `signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/x2 -j 8`, 6.5 minutes on eight cores | commit 2b9f6ca, array extracted, CML loads, production trim |
| X1 | `signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/x1 -j 6` | commit 59f6e18 |
| C1 | the same configuration, out folder run1 | commit 5cbf0c7, the first whole circuit |

## Results

Limits are the specification's: startup at most 5 us, loop_pm at least 55 deg, loop_polarity 1, main_corners at most 3%, compliance at most 2% at 175 uA, gm_trimmed 90 to 110 uS, and the project's own rows startup_fast_ramp (1 us ramp) at most 5 us, loop_pm_startup at least 55 deg, xtalk_peak at most 10% and xtalk_settle at most 1 us.

Run X5 met every row that it measured, but its verdict is SIGNOFF FAIL: the xtalk bench gave no value at ss_cold_high, where the filter's bypass opened 33.3 us into the run, 0.3 us after the bench's latest time for it, and the bench failed as it must. The bench now runs such a range again with its whole timeline 30 us later (then 90 us), as the startup bench does, and run X5b gives that crossing's figures:

| Crossing | Trim code | startup (us) | startup, 1 us ramp (us) | loop_pm (deg) | loop_pm_startup (deg) | polarity | main_corners (%) | compliance (%) | gm (uS) | xtalk_peak (%) | xtalk_settle (us) | data crosstalk (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 13 | 1.169 | 3.340 | 82.75 | 60.43 | 1 | 0.345 | 1.859 | 98.10 | 6.40 | 0.063 | 0.0030 |
| ff_hot_low | 3 | 1.030 | 2.940 | 81.59 | 58.97 | 1 | 2.198 | 1.926 | 96.64 | 6.64 | 0.067 | 0.0034 |
| ss_cold_high | 12 | 3.160 | 2.504 | 95.50 | 69.11 | 1 | 0.307 | 1.727 | 100.53 | 6.95 | 0.140 | 0.0021 |
| ff_cold_high | 3 | 3.300 | 2.282 | 89.66 | 62.43 | 1 | 0.504 | 1.816 | 100.84 | 6.79 | 0.144 | 0.0024 |
| ss_cold_bcs | 4 | 0.906 | 2.419 | 79.98 | 56.49 | 1 | 0.216 | 1.680 (binding) | 102.02 | 5.50 | 0.124 | 0.0025 |
| ff_hot_wcs | 12 | 3.688 | 2.715 | 91.94 | 66.40 | 1 | 2.481 | 1.969 | 96.77 | 8.70 | 0.083 | 0.0018 |

The thinnest margins are the start-up state's phase margin at ss_cold_bcs (56.49 degrees, against 55), the crosstalk peak at ff_hot_wcs (8.70%, against 10), and, as before, main_corners and compliance at ff_hot_wcs. Against X4 the 1 us ramp takes 0.21 to 0.37 us longer at the three ss crossings and 0.06 to 0.38 us less at the three ff ones; no run has separated the causes.

Run X4, on the circuits of run S8, met every row. Its verdict read SIGNOFF FAIL only because signoff/pending still listed the 1 us ramp at ss_hot_low, which nothing failed any more, and the row was taken out of the list after it:

| Crossing | Trim code | startup (us) | startup, 1 us ramp (us) | loop_pm (deg) | polarity | main_corners (%) | compliance (%) | gm (uS) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 13 | 1.158 | 3.134 | 82.75 | 1 | 0.330 | 1.859 | 98.10 |
| ff_hot_low | 3 | 1.011 | 2.995 | 81.59 | 1 | 2.171 | 1.926 | 96.64 |
| ss_cold_high | 12 | 3.116 | 2.192 | 95.50 | 1 | 0.304 | 1.727 | 100.53 |
| ff_cold_high | 3 | 3.263 | 2.662 | 89.66 | 1 | 0.479 | 1.816 | 100.84 |
| ss_cold_bcs | 4 | 0.903 | 2.054 | 79.98 | 1 | 0.238 | 1.680 (binding) | 102.02 |
| ff_hot_wcs | 12 | 3.630 | 2.819 | 91.94 | 1 | 2.450 | 1.970 | 96.77 |

The 1 us ramp at ss_hot_low, 5.069 us in run X3 (design review case D9), now takes 3.134 us, and the 1 us ramps at the other crossings 2.05 to 3.00 us, against 2.32 to 3.57 us in X3. The OTA's start-up pair, switched on by the bypass gate, doubles the slew on pg while the filter's 10 pF hangs on it (doc/failures.md). The 10 us ramps are 0.10 to 0.63 us faster than in X3. The same case is now a row of signoff/needlebias_ss_hot_low.toml, which CI runs. main_corners at ff_hot_wcs (2.45%) and compliance at ff_hot_wcs (1.97%, printed only) remain the thin ones.

Run X3, on the circuits of run S6, before the start-up pair, verdict SIGNOFF FAIL on one figure:

| Crossing | Trim code | startup (us) | startup, 1 us ramp (us) | loop_pm (deg) | polarity | main_corners (%) | compliance (%) | gm (uS) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 13 | 1.790 | 5.069 (missed) | 83.06 | 1 | 0.330 | 1.859 | 98.12 |
| ff_hot_low | 3 | 1.482 | 3.566 | 82.05 | 1 | 2.171 | 1.926 | 96.65 |
| ss_cold_high | 12 | 3.354 | 2.321 | 95.93 | 1 | 0.309 | 1.727 | 100.53 |
| ff_cold_high | 3 | 3.361 | 2.845 | 90.27 | 1 | 0.479 | 1.816 | 100.84 |
| ss_cold_bcs | 4 | 1.327 | 2.364 | 80.33 | 1 | 0.240 | 1.680 (binding) | 102.02 |
| ff_hot_wcs | 12 | 3.858 | 2.716 | 92.42 | 1 | 2.451 | 1.970 | 96.77 |

In run X3 every specification row held at every crossing, but the project's own 1 us ramp missed at ss_hot_low by 69 ns, with all four of its cases between 4.77 and 5.07 us. Run X2 gave 4.98 us there at trim code 12. The corrected trim target moves that crossing to code 13, and every case grew by about 0.09 us. In that case's waveform from run X2, the start-up lets go with pg still 0.12 V above its final value, and the OTA, its inputs 0.15 to 0.27 V apart, slews pg, with the filter's 10 pF held on it by the bypass, for about 3.5 us; the current then overshoots by 4% and settles. The OTA's tail current was not measured at each crossing in X3; run B1 has since measured it, 1.26 uA at ss_hot_low against 1.25 to 2.77 uA over the sign-off corners and crossings, so a near-smallest tail with wcs capacitors on pg is the likely reason this crossing was the slowest. The 10 us ramp at the same crossing takes 1.79 us, since pg follows the slower ramp. The miss was design review case D9.

The first attempt, on a copy of the circuits: twice the width of the OTA's tail source (1.2 / 10 um) gave 3.37 us at ss_hot_low, and the OTA still sources current into a low pg at the three sign-off corners (bench/blocks/ota_tail.sp), with a phase margin of 93 to 96 degrees. But the noise bench's DC code sweep at tt then needed ngspice's transient fallback for its operating point, which the benches refuse, and at ss_cold it ran for over 5 minutes before it was stopped, so the change was not taken. Three more forms are in doc/failures.md.

Run X2, on the circuits of commit 2b9f6ca, met every row, with the 1 us ramp at ss_hot_low at 4.98 us.

Run X1, on the circuits of commit 59f6e18, held every output at an ideal 0.6 V and every bench at trim code 8. Its slowest start-up was 4.64 us at ss_cold_high and ff_hot_wcs, and its main_corners 2.01% at ff_hot_wcs.

## Misses

Run C1, on the first whole circuit, missed main_corners at ff_hot_wcs with 3.186%. In the low range the reference unit drains sat at 0.138 V and the output unit drains at 0.175 V, and with the units in weak inversion at 85 C the outputs ran 2.7% above the reference slices. The crossing is worse than ff_hot because main keeps trim code 8, which with wcs passives leaves the units about 25% lower in current. The degenerated vcas diode (doc/failures.md, low range high at ff_hot) brought it to 2.009% in run X1. C1 also read compliance at 2.22% and 2.10% at ff_hot_low and ff_hot_wcs, where the specification does not hold compliance. There the current fell smoothly from 1.0 V to 0.3 V with no knee, which is the output resistance of the minimum-length cascodes when hot. X1 reads 1.92% and 1.97% there.

## Supply ramps

The startup row holds a 10 us supply ramp, and the project's own row startup_fast_ramp a 1 us ramp, both at every sign-off corner in CI. A 100 us ramp takes about 4 minutes a corner, so it runs outside CI, in crossings/needlebias_ramps.toml (`make ramps`), with the same bench and the same CML loads. Each figure is the slowest of the four cases (both ranges, codes 0 and 31), counted from the moment vdd passes 1.08 V.

| Run | Circuits | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|---|
| R1 | the circuits of commit 99db4ee, array extracted | 1.118 | 0.000 | 7.135 (low range, code 0) |
| R2 | `signoff run crossings/needlebias_ramps.toml --out build/runs/ramps/r2 -j 3`, the circuits of run S6 with the range-step kick and the corrected trim target, array extracted | 1.118 | 0.000 | 7.134 (low range, code 0) |
| R3 | `signoff run crossings/needlebias_ramps.toml --out build/runs/ramps/r3 -j 3`, 12 minutes on three cores, the circuits of run S8 with the OTA's start-up pair, array extracted | 1.124 | 0.000 | 7.184 (low range, code 0) |
| R4 | `signoff run crossings/needlebias_ramps.toml --out build/runs/R4 -j 3`, 16 minutes on three cores, the circuits of run S9 (each sink's own cascode bias and the charge balance on nmir), array extracted, and the exact period mean | 1.039 | 0.000 | 6.589 (low range, code 0) |

At ss_cold the supply ends its ramp at 1.08 V, so every output has settled by the time it passes 1.08 V. At ff_hot the supply rises for another 18 us, and the low range at code 0 moves 1.7% with it, so it enters its band only at about 1.15 V. The other three cases there take 4.50 to 4.67 us in run R4 (4.53 to 4.80 us in R3). Most of the drop from R3 to R4 is the period mean: the old one resampled the record on a grid of a hundredth of a period, which aliased the loads' 1 ns edges, and the review that found it read 6.73 us instead of 7.18 us on R3's circuits with an exact mean (design review case E2). doc/failures.md has the cause, and the row stays in signoff/pending.

## Not run here

The dnl, match, iq, noise, rangesw and model benches, the block benches in bench/blocks/ and mismatch samples were not run at the crossings. Since run X2 the array at the crossings is the extracted one, as in the sign-off run. tt, ss_cold and ff_hot are in the sign-off run and not repeated here.
