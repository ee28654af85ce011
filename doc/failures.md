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
