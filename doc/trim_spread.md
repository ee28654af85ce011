# Trim spread

The production trim must find a code for every die, not only for the corner's nominal die. Mismatch moves the replica's conductance before trim, and a die whose conductance lies beyond the sixteen codes is left at an end of the range with the whole rest as error. We check this with the gm bench on 30 fixed-seed mismatch samples at ss_cold and ff_hot, the two corners whose codes lie nearest the ends. Each sample is trimmed at 27 C by the production procedure (bench/trim.py) and its replica gm is then read at 0 and 85 C with that code. The run takes about 4 minutes on two cores, so it stays out of CI.

```
make trim-spread
```

runs `signoff run records/needlebias_trim_spread.toml --out build/runs/trim/latest -j 2` and then `tools/trim_spread.py build/runs/trim/latest`, which counts the codes, the dies at an end of the range and the dies whose target lies more than half a step beyond it, and gives the sigma of the conductance at code 8 before trim.

## Results

| Run | Circuit | Corner | Sigma of G at code 8 | Codes (dies) | At an end | Beyond the range | gm at 0 C (uS) | gm at 85 C (uS) |
|---|---|---|---|---|---|---|---|---|
| T0 | commit cc04761 | ss_cold | 3.06% | 9 (1), 11 (2), 12 (9), 13 (8), 14 (4), 15 (6) | 6 | 2 | | |
| T0 | commit cc04761 | ff_hot | 2.83% | 0 (3), 1 (3), 2 (9), 3 (6), 4 (3), 5 (4), 6 (2) | 3 | 1 | | |
| T1 | core of commit 21b3010, earlier OTA and filter | ss_cold | 1.70% | 11 (1), 12 (14), 13 (11), 14 (4) | 0 | 0 | 100.30 to 102.50 | 95.93 to 98.44 |
| T1 | core of commit 21b3010, earlier OTA and filter | ff_hot | 1.58% | 1 (1), 2 (5), 3 (13), 4 (7), 5 (4) | 0 | 0 | 100.32 to 101.81 | 96.13 to 98.49 |
| T2 | commit 99db4ee | ss_cold | 1.73% | 10 (1), 11 (1), 12 (14), 13 (10), 14 (4) | 0 | 0 | 100.18 to 102.53 | 95.31 to 98.61 |
| T2 | commit 99db4ee | ff_hot | 1.60% | 1 (1), 2 (5), 3 (12), 4 (11), 5 (1) | 0 | 0 | 99.61 to 102.39 | 95.90 to 98.26 |
| T3 | commit of the model, target G/gm 1.0327 | ss_cold | 1.73% | 11 (1), 12 (12), 13 (13), 14 (4) | 0 | 0 | 99.91 to 102.74 | 96.07 to 98.51 |
| T3 | commit of the model, target G/gm 1.0327 | ff_hot | 1.60% | 1 (1), 2 (4), 3 (12), 4 (10), 5 (3) | 0 | 0 | 99.92 to 102.39 | 95.92 to 98.57 |
| T4 | commit of the OTA's start-up pair | ss_cold | 1.74% | 11 (1), 12 (12), 13 (13), 14 (4) | 0 | 0 | 99.92 to 102.62 | 96.17 to 98.38 |
| T4 | commit of the OTA's start-up pair | ff_hot | 1.61% | 1 (1), 2 (5), 3 (12), 4 (8), 5 (4) | 0 | 0 | 100.17 to 102.05 | 95.96 to 98.56 |
| T5 | commit of the charge balance on nmir | ss_cold | 1.74% | 11 (1), 12 (12), 13 (13), 14 (4) | 0 | 0 | 99.92 to 102.62 | 96.17 to 98.38 |
| T5 | commit of the charge balance on nmir | ff_hot | 1.61% | 1 (1), 2 (5), 3 (12), 4 (8), 5 (4) | 0 | 0 | 100.17 to 102.05 | 95.96 to 98.56 |

T1 ran on a working tree whose OTA and filter were still being changed. T2 is the record of the circuits of commit 99db4ee, those of sign-off run S3. T3 (`signoff run records/needlebias_trim_spread.toml --out build/runs/trim/t3 -j 4`) is the record of sign-off run S6, with the trim target G/gm of 1.0327 and gm read from a fresh operating point (doc/failures.md). Its conductances at code 8 are those of T2, since neither the circuit of the core nor the search changed, and only the target moved the codes. T4 (`signoff run records/needlebias_trim_spread.toml --out build/runs/trim/t4 -j 6`, 2 minutes on six cores) is the record of sign-off run S8. The start-up pair is off in DC, but its devices take part in every mismatch sample: the codes at ss_cold are those of T3, a few dies at ff_hot moved by one code, and the dnl and output_match samples of run S8 came out different from run S6's (doc/datasheet.md). T5 (`signoff run records/needlebias_trim_spread.toml --out build/runs/T5 -j 3`, 5 minutes on three cores) is the record of sign-off run S9. The new devices of the sinks come after the core in the netlist, and every figure equals T4's. T0 takes the codes from its conductances with the target of commit cc04761 (G = 104.05 uS). Its gm columns are left empty, because the target in bench/trim.py changed while T0 ran, so half of its gm runs used the new one.

## What changed

Before trim the conductance spread with a sigma of about 3% within one corner, while the corner codes 13 and 2 left only two codes of room at each end. The largest source was the threshold mismatch between M1 and the four M2 units. The loop holds their gate-source difference at I x R, about 92 mV, so a millivolt of mismatch moves gm by 0.9% (a sensitivity run with a source in series with M1's gate). The 1.92 / 1 um units gave a sigma of about 3.2 mV for that difference. The OTA's input offset moves gm by only 0.04% per mV, so its 4.4 mV of systematic offset cost under 0.2%.

M1, the M2 units and the replica's NMOS are now 3.7 / 2 um. That is four times the gate area at the same gm/ID of 10, so the M1 to M2 part of the spread is halved. The trim segments grew from 195 to 218 Ohm, so the sixteen codes span 37% of gm instead of 32%, with each step at most 2.5% of gm (residual under 1.25%). The fixed part of R was set so that the ss_cold and ff_hot codes leave the same room, about 6%, to either end. The target G/gm of the procedure was then 1.0308, the value that the gm bench gave at the three corners (1.0306 to 1.0312), where the old 1.0405 was taken from the devices' output conductances and read about 0.4% high. That gm bench read gm 0.2 to 0.3% high itself, and from a fresh operating point G/gm is 1.0324 to 1.0332, so the target is now 1.0327.
