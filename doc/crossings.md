# Crossings

The sign-off corners pair slow with cold, low supply and weak passives, and fast with hot, high supply and strong passives. The specification also asks that each block's shortest bench runs once at the crossings its ranges allow, outside CI. We run the whole-circuit benches startup, loop, main, comply and gm of signoff/needlebias.toml at six crossings, with the limits of the specification. The configuration is crossings/needlebias_crossings.toml. It is kept out of signoff/ because CI runs every configuration there.

## Running

```
signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/latest -j 2
```

A run takes about 3 minutes on two cores. signoff copies the cell netlists once at the start of a run, so every bench in one run sees the same circuit even while circuit/ is being edited. The run folder keeps those copies (netlists/), each bench's decks and logs (spec/BENCH/CORNER/), and spec/table.md and spec/values.csv.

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

The gm and startup benches first run the production trim search at 27 C with the crossing's process, supply and passives. gm then measures the replica at the crossing's own temperature with that code. The main bench keeps trim code 8 at every corner, so its absolute currents move with the corner and only its ratio figure (main_corners) is judged. The comply bench sweeps every trim code and judges the one nearest 175 uA at 0.6 V. Where even code 0 gives more than 175 uA, the figure is taken at that higher current.

## Runs

The circuits were being changed while the crossings ran, so each run is named with the state of circuit/ that signoff copied at its start.

| Run | Folder under build/runs/crossings/ | Circuit state |
|---|---|---|
| C1 | run1 | commit 5cbf0c7 (a comment differs in ota.spice) |
| C2 | run2 | C1 plus the low-range vcas shunt in reference.spice |
| C3 | run3 | C2 plus unit NMOS L = 3 um in mirror_array.spice and the cas_bias sense at L = 3 um |
| D1, D2 | diag/ffhotwcs_lo, diag/ffhotwcs_hi | C1 cells, ff_hot_wcs, code 31, trim code 8, operating point from a 20 us transient |
| D3 | diag/main_trim12 | C1 cells, the main bench at ff_hot_wcs with trim code 12 |
| S1 | signoff_comply | C3 cells, the comply bench of signoff/needlebias.toml at ss_cold and tt |

Each run folder has a .manifest beside it with the commit, the changed files and their checksums when it started.

## Results

Limits are the specification's: startup at most 5 us, loop_pm at least 55 deg, loop_polarity 1, main_corners at most 3%, compliance at most 2% at 175 uA, gm_trimmed 90 to 110 uS.

Run C3, the latest circuit state:

| Crossing | startup (us) | loop_pm (deg) | polarity | main_corners (%) | compliance (%) at current (uA) | gm (uS) at trim code |
|---|---|---|---|---|---|---|
| ss_hot_low | 0.540 | 77.81 | 1 | 0.220 | 2.441 at 176.5 | 97.85 at 13 |
| ff_hot_low | 0.439 | 67.09 | 1 | 1.984 | 2.457 at 204.3 | 98.12 at 3 |
| ss_cold_high | 2.461 | 79.08 | 1 | 0.133 | 2.311 at 174.3 | 102.53 at 13 |
| ff_cold_high | 2.368 | 68.04 | 1 | 0.150 | 2.417 at 175.3 | 100.40 at 2 |
| ss_cold_bcs | 0.479 | 69.94 | 1 | 0.184 | **2.298** at 174.3 | 101.97 at 3 |
| ff_hot_wcs | 2.438 | 77.40 | 1 | 2.872 | 2.491 at 178.7 | 96.45 at 12 |

Runs C1 and C2 gave the same loop and gm figures as C3. The figures that differ are below.

| Crossing | startup C1, C2 (us) | main_corners C1 (%) | main_corners C2 (%) | compliance C1, C2 (%) at current (uA) |
|---|---|---|---|---|
| ss_hot_low | 1.415 | 0.782 | 0.452 | 1.924 at 175.3 |
| ff_hot_low | 1.193 | 2.493 | 1.516 | 2.218 at 200.8 |
| ss_cold_high | 3.313 | 0.218 | 0.377 | 1.615 at 173.9 |
| ff_cold_high | 3.230 | 0.520 | 0.110 | 1.755 at 174.1 |
| ss_cold_bcs | 1.237 | 0.232 | 0.549 | 1.624 at 174.0 |
| ff_hot_wcs | 3.326 | **3.186** | 2.287 | 2.101 at 175.2 |

The loop's unity-gain frequency lies between 1.30 and 2.21 MHz and its DC gain between 45.1 and 52.7 dB. No trim search ended on code 0 or 15. Start-up at 1.32 V reads longer than at 1.08 V because the figure counts from the moment the supply passes 1.08 V, which is 1.8 us before the 10 us ramp ends.

## Misses

**main_corners at ff_hot_wcs, 3.186% in C1.** Every output regulates, but the range ratio falls to 3.875. D1 and D2 show why. In the low range the reference unit drains sit at 0.138 V and the output unit drains at 0.175 V, so with the units in weak inversion at 85 C the outputs run 2.7% above the reference slices. In the high range the two drains are 6 mV apart and the error is 0.2%. Leakage of the six off slice cascodes is 6.5 nA each (0.4% of the reference). The crossing is worse than ff_hot because main keeps trim code 8, which with wcs passives leaves the units about 25% lower in current. With the 27 C trim code (12) the figure is 2.855% (D3). This is a limit of the specification at that point, since main_corners holds at the sign-off corners. The low-range vcas shunt of C2 brings it to 2.287%, and C3 gives 2.872%.

**Compliance at ff_hot_low and ff_hot_wcs, 2.218% and 2.101% in C1 and C2.** Both are at 85 C, where the specification does not hold compliance. The current falls steadily from 1.0 V to 0.3 V with no knee at 0.3 V (171.5 to 175.2 uA at ff_hot_wcs), so this is the output resistance of the minimum-length cascodes when hot, not a loss of headroom. At ff_hot_low even trim code 0 gives 200.8 uA, so the figure there is at that current rather than at 175 uA.

**Compliance at every crossing in C3, 2.30 to 2.49%.** This includes ss_cold_bcs, where the row is binding. S1 shows the same circuit state missing the sign-off row too: 2.296% at ss_cold (171.5 uA, trim code 15) and 2.468% at tt. The unit NMOS at L = 3 um has a lower output resistance than at 6 um, and the outputs lose it through the cascodes. This is a block that no longer meets its row, so the change needs its output resistance back before it lands.

## Not run here

The dnl, match, iq, noise, rangesw and model benches, the block benches in bench/blocks/, mismatch samples and the extracted array were not run at the crossings. The tt corner was not run again, and the sign-off table is the reference for it.
