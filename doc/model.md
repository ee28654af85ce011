# Model of errors and noise

The model in model/needlebias_model.py predicts every output's current against code and range, the 27 C trim code, the mismatch spread of the outputs and of the trim, and the output noise at 1 MHz. It takes its parameters from block simulations that bench/fit_model.py (the bench `model`) runs at the same corner, and the same bench compares it with the transistors of the whole circuit. The rows model_curve and model_trim judge it at every sign-off corner.

## Equations

An output at code c in range r sinks

    I(c, r) = (4 + c) * i_unit(r) + (31 - c) * i_leak(r)

where i_unit is one unit's current and i_leak the leakage that one off unit's cascode lets through at the output's voltage. The unit current is the reference current shared among the conducting slices (8 in the low range, 2 in the high range) and scaled by the mirror's own error, which the mirror block measures. The range ratio is i_unit(high) / i_unit(low).

The trim network's resistance R(t) at each trim code t sets the core's gm, which goes as 1/R in weak and in strong inversion. One measurement of the replica's conductance G at code 8 then gives every code:

    G(t) = G(8) * R(8) / R(t)

Two outputs at code c differ by a sigma of sqrt(2) * sigma_unit / sqrt(4 + c), relative to one output, since each output's units draw their own mismatch and the reference is common to both. The trim spread takes every die's conductances as the nominal ones times 1 + d, with d normal of sigma sigma_G, and counts how many dies the production procedure puts at each code. Noise at one frequency is

    i_out^2 = (h * N / S)^2 * (i_ref^2 + S * i_u^2) + N * i_u^2

with N = 4 + c units at the output, S conducting slices, i_ref the reference current's noise, i_u one unit's, and h the mirror's gain at that frequency against its gain at DC. The gate line nmir rolls the reference side off near 1 MHz (h is 0.62 to 0.67 in the low range and 0.36 to 0.40 in the high range).

## Block simulations

| Block | What it is | What the model takes |
|---|---|---|
| reference | core, OTA, start-up, filter, replica, reference copy and cas_bias, with nmir held at 0.1 to 0.45 V | reference current against nmir, and its noise at 1 MHz |
| mirror | reference slices, the extracted array, cas_bias and the four sinks, fed by the reference current, at codes 0 and 31 in both ranges | i_unit and i_leak in each range, nmir and the unit drain voltage |
| mirror, small signal | the same at code 12 | h in each range |
| trim network | the core's trim resistors and switches, cut out of the netlist, carrying the reference current at 27 C | R(t) at every trim code |
| unit copies | 200 units at the low range's gate and drain voltage, each with its own mismatch, seed 1 | sigma_unit |
| core copies | 30 core loops with their replicas at 27 C and the production code, each with its own mismatch, seed 1 | sigma_G |
| unit noise | one unit at its bias in each range | i_u |

The mirror block is fed with the reference current at nmir = 0.3 V, and each range's unit current is then scaled to the reference current at that range's own nmir. The bench shares no result with any other bench and writes no cache.

## Production trim

The transistor benches trim by reading G at all sixteen codes (the datasheet gives the steps). The model's procedure reads G only at code 8:

1. At 27 C, force +1 uA and -1 uA into gmtest with trim code 8 and read the voltages. G(8) = 2 uA / (V+ - V-).
2. Compute G(t) = G(8) * R(8) / R(t) for every code, from the trim network's resistances at the corner.
3. Keep the code whose G(t) lies nearest 103.27 uS, the lower code on a tie.

model_trim compares this code with the sixteen-code sweep of the same die.

## Against the transistors

Run S9 (`signoff run signoff/needlebias.toml -j 6` on the commit that gave each sink its own cascode bias and the charge balance on nmir) gives, at tt, ss_cold and ff_hot:

| Figure | tt | ss_cold | ff_hot | Kind |
|---|---|---|---|---|
| model_curve: worst error of the model against the transistor sweep, every code of both ranges and all four outputs (%), limit 1 | 0.047 | 0.060 | 0.039 | model against schematic, array extracted |
| model_trim: model's code against the sweep's, limit 1 | 0 (8 and 8) | 1 (12 and 13) | 0 (3 and 3) | model against schematic |
| Reference current (uA) | 9.731 | 9.038 | 12.230 | model |
| Range ratio | 3.996 | 4.001 | 3.951 | model |
| Leakage of the off cascodes at code 0, low range (% of the output) | 0.06 | 0.01 | 2.06 | model |

At ff_hot the off cascodes' leakage is 2% of the output at code 0 in the low range, so a model without the leakage term would miss there by 2%. At ss_cold the target lies only 0.15% above the midpoint of the sweep's G at codes 12 and 13 (101.94 and 104.29 uS), and the model's small error in R(8) / R(t) tips it to code 12.

The figures that the transistors cannot give in CI come from the model, and were compared once with transistor runs of many samples:

| Figure | Model (run S9) | Transistors |
|---|---|---|
| Output-to-output sigma at code 12, low range, tt (%) | 0.446 | 0.467 over 30 samples (run S9, output_match) |
| Sigma of G before trim, ss_cold (%) | 1.51 | 1.74 at code 8 over 30 samples (run T5) |
| Sigma of G before trim, ff_hot (%) | 1.55 | 1.61 at code 8 over 30 samples (run T5) |
| Trim code, mean and sigma, ss_cold | 12.38 and 0.69 | 12.67 and 0.76 over 30 samples (run T5) |
| Trim code, mean and sigma, ff_hot | 3.41 and 0.83 | 3.30 and 1.02 over 30 samples (run T5) |
| Dies at an end of the trim range, ss_cold and ff_hot (%) | 0.04 and 0.01 | none of 30 at either corner (run T5) |
| Output noise at 1 MHz near 40 uA, low range, tt, ss_cold, ff_hot (pA/rtHz) | 6.17, 6.17, 5.68 | 6.18, 6.21, 5.74 (run S9, noise) |
| The same, high range (pA/rtHz) | 3.73, 3.93, 3.72 | 3.80, 3.98, 3.84 (run S9, noise) |

The model's noise agrees with the transistors' within 1% in the low range and within 3% in the high range. In run S8, before the charge-balance capacitors on nmir, it lay 7 to 12% under them in the low range. The mirror's roll-off h is simulated at code 12, while the noise is taken near 40 uA, at codes 22 to 31 in the low range; the balance keeps nmir's load nearly the same at every code, which is the likely reason the two now agree, though no run has isolated it. The model's sigma of G comes from the core copies at the production code, and run T5's from the whole circuit at code 8. The model's mean code at ss_cold lies 0.3 codes under the samples', likely for the same reason that its own code there lies one under the sweep's.

## Running

```
signoff sim signoff/needlebias.toml model --corner tt
```

runs the bench alone in about a minute. tests/test_model.py checks the equations and tests/test_fit_model.py the bench's readings. The planted fault tests/faults/group_short_of_units.patch draws the group of code bit 3 with two units less, and model_curve then reads 14.6% at every corner (run F1, `signoff run signoff/needlebias.toml --only faults -j 8`).
