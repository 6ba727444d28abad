# OTA gain at 125 C and 1.62 V

## Cause

At 125 C with a 1.62 V supply (ss with res and cap high, and ff with res and cap low) the DC gain over vcm ± 0.35 V falls to 44 dB, while the gain at vcm stays near 77 dB. The output range is 0.46 V to 1.16 V there. On the NMOS side the mirror needs 0.31 V of saturation when hot (gm/ID 5.8) and the cascode 0.11 V, and the strong-inversion diode that makes the NMOS cascode bias rises from 1.09 V at tt to 1.15 V, so the cascode leaves saturation at the bottom of the range. On the PMOS side the folding source and the cascode together need 0.31 V of the 0.46 V, so the cascode has 0.17 V at the top of the range.

We tried a wider mirror (24/4) with a flatter cascode bias (1/6 diode). It gave 61 dB at 125 C, but the mirror pole fell so that the 5 uA, 3 pF phase margin dropped to 60 degrees and the gain at the locked corners fell to 70 to 72 dB. A shorter mirror (12/2 or 20/2.4) lifts the low end to 55 to 62 dB, but its flicker noise takes the input-referred noise to 17 to 21 uVrms, and the PMOS end still stays near 58 dB.

## Status

Not fixed. The locked corners hold 73 dB or more. Closing this needs less saturation voltage in both stacks at 125 C (a cascode bias that tracks the mirror's saturation voltage over temperature, or gain boosting), or a smaller output swing at 1.62 V from the synthesis.
