# needlebias datasheet

needlebias holds a replica NMOS at gm = 100 uS over process, supply and temperature after one trim at 27 C, and sinks four programmable currents of (4 + code) x 1.25 uA (low range) or four times that (high range). The block diagram, ports and operation are in the README. This sheet gives the measured figures, the trim procedure and the main curves.

Every figure here is from schematic simulation in ngspice on the IHP SG13G2 models, with junction areas and estimated wire loads, and none is from an extracted layout or from the model (neither exists yet). Unless a row says otherwise the figures come from run S2, `signoff run signoff/needlebias.toml` on commit 59f6e18. Corners: tt (tt, 1.2 V, 27 C, typical rppd and MIM), ss_cold (ss, 1.08 V, 0 C, wcs), ff_hot (ff, 1.32 V, 85 C, bcs).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 85 | C |
| Output voltage (sink compliance) | 0.3 | | 1.0 | V |
| Input levels (code, hi, trim) | vss | | vdd | |

## Replica gm after the 27 C trim

The trim code is chosen at 27 C by the production procedure below, then held.

| Corner | Trim code | 0 C (uS) | 27 C (uS) | 85 C (uS) |
|---|---|---|---|---|
| tt | 8 | 101.35 | 100.14 | 97.31 |
| ss_cold process, rppd wcs | 13 | 101.94 | 100.73 | 97.85 |
| ff_hot process, rppd bcs | 2 | 100.40 | 99.48 | 96.63 |

Limit 90 to 110 uS. The sixteen codes span 87 to 115 uS at tt, and the steps are 1.6 to 2.2% of gm, so the residual at 27 C is under 1.1%. These come from bench/blocks/loop_trim.sp with the array side replaced by a stand-in, at 27 C for tt, for ss with rppd at wcs and for ff with rppd at bcs.

## Output currents

Trim code 8 at every corner, outputs at 0.6 V through 100 Ohm, from the main bench's transient (means of the last microsecond of each state, out0 shown, the four outputs agree to the printed digits without mismatch).

| Code, range | Nominal (uA) | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|---|
| 0, low | 5.00 | 4.944 | 3.855 | 7.456 |
| 12, low | 20.00 | 19.770 | 15.418 | 29.389 |
| 31, low | 43.75 | 43.242 | 33.725 | 64.115 |
| 0, high | 20.00 | 19.758 | 15.428 | 29.199 |
| 12, high | 80.00 | 79.019 | 61.706 | 116.371 |
| 31, high | 175.00 | 172.825 | 134.960 | 254.437 |
| range ratio at code 12 | 4 | 3.997 | 4.002 | 3.960 |

The core holds gm, not current, so the current follows mobility over the corners. Only the typical corner is held to the nominal current (main_typical, worst 1.24% at tt). Every corner is held to its own code-12 low-range current, scaled by code and range (main_corners, worst 1.48% at ff_hot).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Worst error against nominal (%) | 5 (tt only) | 1.24 | | |
| Worst ratio error (%) | 3 | 0.10 | 0.07 | 1.48 |
| Worst DNL with mismatch, 20 samples (LSB) | 0.5 | 0.24 | 0.29 | 0.19 |
| Output-to-output sigma at code 12, low range, 30 samples (%) | 1.0 | 0.42 | | |
| Compliance, code 31 high range, 0.3 to 1.0 V (%) | 2 (ss_cold) | | 1.69 at 171.4 uA | |

At ss_cold the highest trim code (15) gives 171.4 uA at code 31 in the high range, the nearest the trim can come to 175 uA, so the compliance figure is taken there.

## Start-up, loop and supply current

Start-up is the last exit of every output current from its ±1% band, counted from the moment vdd passes 1.08 V on a 0 to vdd ramp of 10 us, with that corner's own 27 C trim code. Limit 5 us.

| Case | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| hi 0, code 0 | 2.93 | 2.55 | 3.28 |
| hi 0, code 31 | 2.86 | 2.49 | 3.20 |
| hi 1, code 0 | 3.27 | 2.85 | 3.68 |
| hi 1, code 31 | 3.08 | 2.68 | 3.48 |

The loop is measured with a Tian probe between the OTA's output and pg, at trim code 8. Limit 55 degrees. The pole and zero are a two-pole, one-zero fit below ten times the crossover, a guide only (a negative zero lies in the right half plane).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Polarity | negative | negative | negative |
| DC loop gain (dB) | 49.6 | 49.4 | 48.2 |
| Unity-gain frequency (MHz) | 1.19 | 0.88 | 1.67 |
| Phase margin (deg) | 81.6 | 84.3 | 77.5 |
| Fitted second pole (MHz) | 10.2 | 13.2 | 11.7 |
| Fitted zero (MHz) | -4.7 | -3.6 | -6.6 |

Supply current at tt, code 31, high range, outputs excluded: 60.96 uA (limit 90 uA).

## Stretch figures

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output noise at 1 MHz, 40 uA, low range (pA/rtHz) | 10 | 8.43 | 7.18 | 10.69 (missed) |
| Output noise at 1 MHz, 40 uA, high range (pA/rtHz) | 10 | 4.51 | 3.83 | 5.61 |
| Range-switch settling to 1%, worst of up and down (us) | 2 | 1.85 | 1.90 | 1.87 |

Noise is from .noise on the schematic, with the bench's own resistors noiseless. At ff_hot the low range misses by 7%. Below the reference filter's pole the remaining noise comes from the reference PMOS copy, the reference slice units and the output's own units, which the filter cannot reach.

## Production trim

A tester sees only pins, and the output current depends on both R and the NMOS current factor, so the trim reads gm at the pin gmtest instead:

1. Set the die to 27 C and vdd to its value in use. Leave every output and code at any state.
2. For each trim code 0 to 15, force +1 uA and then -1 uA into gmtest and read its voltage each time.
3. Take G = 2 uA / (V+ - V-). G is the replica's gm plus its drain conductances, which at tt are 4.05% of gm, so the target is G = 104.05 uS.
4. Keep the code whose G lies nearest the target (the lower code on a tie).

bench/trim.py is this procedure, and the gm, match and startup benches use it.

## Curves

Output current against code at tt (out0, trim code 8), from `signoff sim signoff/needlebias.toml dnl --corner tt --samples 0`:

![Output current against code](plots/iout_vs_code.png)

Loop return ratio at tt, from `signoff sim signoff/needlebias.toml loop --corner tt`:

![Loop return ratio](plots/loop_tt.png)

Start-up at tt in the four cases, from `signoff sim signoff/needlebias.toml startup --corner tt`:

![Start-up](plots/startup_tt.png)

The plots are made by `make plots` (tools/plots.py) on commit 59f6e18.
