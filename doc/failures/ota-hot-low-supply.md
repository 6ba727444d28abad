# OTA gain at 125 C and 1.62 V

## Cause

At 125 C with a 1.62 V supply (ss with res and cap high, and ff with res and cap low) the DC gain over vcm ± 0.35 V fell to 44 dB, while the gain at vcm stayed near 77 dB. The output range is 0.46 V to 1.16 V there. On the NMOS side the mirror needs 0.31 V of saturation when hot (gm/ID 5.8) and the cascode 0.11 V, and the strong-inversion diode that makes the NMOS cascode bias rises from 1.09 V at tt to 1.15 V, so the cascode leaves saturation at the bottom of the range. On the PMOS side the folding source and the cascode together need 0.31 V of the 0.46 V, so the cascode has 0.17 V at the top of the range.

Two early attempts did not hold. A wider mirror (24/4) with a flatter cascode bias (1/6 diode) gave 61 dB at 125 C, but the mirror pole fell so that the 5 uA, 3 pF phase margin dropped to 60 degrees and the gain at the locked corners fell to 70 to 72 dB. A shorter mirror (12/2 or 20/2.4) lifted the low end to 55 to 62 dB, but its flicker noise took the input-referred noise to 17 to 21 uVrms, and the PMOS end still stayed near 58 dB.

## Second round

The bench now runs on `lecsa_bias`, whose ib2 at 125 C is nearly flat instead of 1.46 times its typical value, and the OTA is 1.27 times wider for the slew rate at ss_cold. The bench's vcm is a corner parameter, so the crossing is run with vcm = 0.81 V, the mid-supply value that the filter's reference gives at 1.62 V. With the corner's own vcm (0.9 V at tt, 0.99 V at ff_hot) the range would reach 1.25 and 1.34 V, and the gain reads 46.0 and 31.4 dB.

Each attempt below was run as `ota` at the three corners and at the three crossings (`signoff sim`, or ngspice operating points and a 1 Hz AC point on the decks that it wrote, 2026-12-23). Gains are the worst over the output range.

| Change | Gain at 125 C, 1.62 V (tt, ss, ff) | Other figure | Outcome |
|---|---|---|---|
| Mirror 40/4 | 52.6, 53.4, 51.0 dB | OTA 1 margin 60.4 degrees at ff_hot, slew 4.99 V/us at ss_cold | dropped |
| Mirror 20/2 | 49.0, 49.9, 47.5 dB | noise 19.4 uVrms at ff_hot | dropped |
| Mirror 20/2, NMOS cascode diode 1/4 | 59.9, 61.9, 56.6 dB | gain 64.8 dB at ff_hot | dropped |
| Mirror 30/2, diode 1/6, PMOS cascode diode 2/3 | 65.2, 66.2, 63.5 dB | gain 70.2 dB at ss_cold, the folding source near the edge of saturation at the top | dropped, 0.2 dB of margin |
| Folding sources 200/2 | 63.8, 65.5, 61.1 dB | gain 68.3 dB at ff_hot (lower output resistance) | dropped |
| PMOS cascodes 80/1 or 150/0.7 | down to 55.7 dB at ff | gain 68.8 dB at ss_cold with 80/1 | dropped |

We kept a 30/2 mirror, a 1/6 NMOS cascode diode, 160/2 folding sources fed 4 to 8% above the tail, 150/1 PMOS cascodes and a 2/3.2 PMOS cascode diode. The bottom of the range, set by the NMOS end, now reads 67.4 to 69.6 dB at the crossings.

## Status

Not closed. The crossing reads 65.6, 66.9 and 63.3 dB at tt, ss and ff (`ota`, 2026-12-23), against 70 dB, and the locked corners hold 72.2 dB or more. The limit is the PMOS end at the top of the range. The folding source's gate-source voltage falls by about 0.17 V from -40 to 125 C while the cascode's falls by about 0.28 V, so no single size of the cascode bias diode keeps both devices in saturation at both temperature ends. Closing this needs a cascode bias that follows the cascode over temperature or gain boosting, which both add devices to `lecsa_ota`, or less swing at 1.62 V from the synthesis.
