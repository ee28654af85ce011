# Design failures

Each failure met while designing needlebias, with its cause and the fix taken. The runs named are schematic simulations in ngspice on the IHP SG13G2 models.

## OTA held in a second operating point at ff, 85 C

The first OTA load (1.6 / 4 um, the density of M3) let the loop settle with pg at 0.3 V at ff, 85 C. The tail copy on pg sinks more current than one weak load device can supply once pg is low, so both input devices went into triode and the output stayed low.

Fix: the load's W/L is twice the tail copy's (6.4 / 4 um), so one load device can carry the whole tail. The false state was gone at all three corners and at the crossings tried in bench/blocks/loop_ac.sp. We have no proof that no other false state exists; the startup bench runs every corner from a ramped supply to catch one.

## Loop probe behind the Miller network

With Cc and Rz on the OTA's output, a probe placed between that output and pg measured a return ratio whose phase rose with frequency. The local loop from the output through Cc to b and back to the OTA's input stays closed behind the probe, so the probe saw only part of the loop.

Fix: Cc and Rz hang on the OTA's pg port. In the top both ports are the same net, so the circuit is unchanged, and the probe of the loop bench now sees the whole loop.

## Off cascodes leaking at ff, 85 C

With unit cascodes of L = 1 um, an off cascode leaked 141 nA at ff, 85 C, which added 4.4 uA to a low-range output at code 0. Longer devices of this kit have a lower threshold.

Fix: unit cascodes of minimum length (3 / 0.13 um), which leak 3.6 nA each there.

## Outputs 7% high at the typical corner

The first whole circuit at tt, trim code 8, gave 21.46 uA at code 12 in the low range against 20 uA, so main_typical (5%) missed at 7.3%. Two causes added up. M1 ran at gm/ID 9.6, so the core carried 10.5 uA at gm = 100 uS. The reference slice cascodes were out of saturation (below), which put another 2% on the outputs.

Fix: M1, the four M2 units and the replica diode went from 1.8 to 1.92 um, which gives gm/ID 10.0 and 9.975 uA, and R was lengthened to keep code 8 the typical code. The reference fix is below. main_typical is now 1.3% (run S1).

## Reference slice cascodes out of saturation

A slice cascode's drain is nmir, one unit VGS above vss, which is only 0.15 to 0.22 V in the low range at tt and ff_hot, because the 10 / 6 um unit runs deep in weak inversion and this kit's NMOS threshold is low. The cascodes went into triode and the reference units sat up to 50 mV below the output units. The unit's current still rises 3.5 to 5% per 100 mV of VDS, so the outputs ran 1.5 to 5% high and the range ratio at ff_hot fell to 3.89.

Fix: the slice cascodes are twice the output cascode's width, which takes back the VGS that DIBL and triode add at 20 to 60 mV of VDS, so reference and output units see nearly the same VDS. The cascoded-diode reference of the needlebias architecture (section Operation) needs the unit's VGS to exceed its own VDSAT plus the cascode's, and that does not hold here at every corner. At ff_hot the low range still reads about 1.5% high, which leaves main_corners at 2.5% against 3%.

## Reference copy off by its Early voltage

The reference PMOS copy had its drain on nmir (0.22 V) while M3's sits at node A (0.42 V), and with an Early voltage near 23 V this put about 1% on every output.

Fix: a PMOS level shift with its gate at vss sits between the copy and nmir, so the copy's drain is at 0.59 V. The copy now runs 0.6% under M3.

## Core held low while the supply ramps

With a 4.1 pF Miller capacitor, pg had to follow the 10 us supply ramp through the capacitor, and the OTA needed about 11 mV of offset to supply that current. The core current stayed 10 to 15% low until the ramp ended, and the slowest start-up case took 3.5 us.

Fix: 2.5 pF, which still gives 66 degrees of phase margin at ff_hot. The slowest case is now 3.1 us (run S1).

## A latched loop read as negative

With the OTA's inputs swapped (the planted fault), the core latched with the OTA against a rail. The loop bench's operating point was that latched state, where the return ratio at low frequency was small (-7.7 dB) and positive, so the polarity figure read 1 and the fault passed loop_polarity.

Fix: the loop counts as negative only when its return ratio at low frequency is positive and above one. A regulated core shows 49 to 50 dB there, and the latched one now reads 0.

## Noise bench reading its own sense resistor

The noise bench read out0's noise across its 100 Ohm sense resistor, and that resistor's own thermal noise (12.9 pA/rtHz) was in the figure.

Fix: the bench's resistors are noiseless (`noisy=0`). The IP's rppd resistors still contribute thermal noise, which bench/blocks/noise_rppd.sp checks against sqrt(4kTR).

## Core noise on the outputs

With the bench fixed, out0 still showed 21.7 pA/rtHz at 1 MHz and 40 uA at tt in the low range. About 93% of the power came from the core (M4, M1, M3, R and the M2 units) and the OTA, mirrored into the reference.

Fix: a low-pass of 80 kOhm and 10 pF (pole near 0.2 MHz) between pg and the reference PMOS gate, in the block ref_filter. Its capacitor returns to vdd so the gate rides the supply ramp. The start-up's own 5 uA kick on pg could not move 10 pF in time (5.9 us at ss_cold), so the filter has its own kick, enabled by the start-up's release signal. A kick straight to vss leaked 4 nA at ff_hot and moved every output by 0.2 to 0.3%, so a PMOS holds the kick stack at pg after release. The figure is now 8.4 pA/rtHz at tt (run S2). At ff_hot it is 10.7, 7% over the stretch limit, and what is left comes from the reference copy, the reference units and the output's own units.

## Range switch settling in 2.8 us

After a range step nmir must move about 0.08 V, and in the high range the 10 uA reference charges the whole gate line through two slices only. With the 10 / 6 um unit the time constant was about 0.6 us at ff_hot, and the 1% settling took 2.8 us against the 2 us stretch limit.

Fix: an 8 / 5 um unit, with less gate on nmir. It still holds the unit sigma at 1.49% in a fixed-seed run, and the range switch now settles in 1.85 to 1.90 us (run S2).

## Low range high at ff_hot

After the slice cascodes were widened, the low range at ff_hot still read about 1.5% high, because the output units sat above nmir in VDS (0.183 V against 0.172 V), and main_corners stood at 2.48%. At the crossing ff, 1.32 V, 85 C with rppd at wcs it reached 3.19%, over the limit.

Fix: the vcas diode has a 15 kOhm rppd in its source, so the unit VDS is 0.14 V in the low range and 0.24 V in the high range at tt. main_corners is now 1.48% at ff_hot (run S2). A shorter unit (L = 3 um) was tried on the way and dropped, because it cut the output resistance and compliance at ss_cold rose to 2.3%.
