# Gain boosters: loop oscillation and the replica after shorter cascodes

## First cut oscillated

The first boosters had a tail of about ib/3, no compensation device, and long mirrors (l=2).
The DC gain looked right (112 to 117 dB on the three OTAs at tt), but OTA 3 in unity
feedback never settled after its 0.35 V slew step. Its PMOS-side booster oscillated at about
60 MHz with fold2 swinging 0.34 V peak to peak (a transient of OTA 3 on ib3 into 8.73 pF at tt,
saved at 0.05 ns). The booster's loop, broken at its output between the booster and the gate
of xmcp2 and read by double injection, had 54.5 dB of gain and crossed over at 110 MHz with
-37 degrees of margin. The cascode's gate-source capacitance is bootstrapped by the source
following the gate, so the booster sees only about 70 fF and its crossover lands far above
the folding node's pole and its own l=2 mirror pole.

Fix:
- A gate capacitor on each booster output (9/4 pfet to vdd on gbp, 2.5/4 nfet to vss on gbn)
- Less booster current (tail 0.26 ib on the PMOS side, 0.18 ib on the NMOS side)
- Short mirrors (l=1 and l=0.5), so that the mirror poles sit near 300 MHz

The loops then crossed over at 23 to 29 MHz on ib3 with 64 to 80 degrees (tt, ff_hot and ff
at both ends of the range).

## Starved PMOS-side booster

In that version the PMOS-side booster's folding sources (5.2/2 on vbp, 0.175 ib) carried less
than its tail (7/4 on ib, 0.26 ib, since the long tail carries more than its W/L says). At ff,
125 C, 1.62 V each booster cascode ran on 0.93 uA while its pair took 2.8 uA, and a steered
pair would empty one branch. The folding sources went to 10.4/2 (0.35 ib). The loop margin
rose from 64.2 to 75.3 degrees at tt, and the loop gain fell from 54 to 41 dB.

The 0.35 ib was not measured at every corner. An operating point of one OTA on an ideal 15 uA
reference (2026-12-25, tt, ss_cold, ff_hot and both ends of the supply and temperature range)
gives the folding sources 0.31 to 0.34 ib and the tail 0.28 to 0.31 ib: at ss, -40 C, 1.62 V a
source carries 0.305 ib against the tail's 0.308 ib, so a fully steered pair can still empty
its branch there. No row fails for it (the error after each OTA's largest step is 0.00089% at
ss_cold in the CI run on commit 30e97e5), but the sizing rule is not met at that corner. It is
listed as `booster_fold_current` in `signoff/pending`; widening the sources would change the
drawn integrator and every booster figure, so it was left for the redraw of the integrators.

## PMOS cascode out of saturation at 125 C and 1.62 V

With the cascodes shortened to l=0.5 and the replica's cascode unit to match, OTA 3's xmcp2
read vds 0.107 V against a saturation voltage of 0.153 V at vcm + 0.35 V on ib3 at ff, 125 C,
1.62 V (margin -45.5 mV) while its folding source kept 144 mV. The booster holds fold2 exactly
at the replica's middle node, and the shorter replica unit put that node lower than before.
The replica's triode unit xmpt1 was widened from 8/2 to 14.5/2 to raise the node, with the
cascodes at l=0.4:

| xmpt1 | xmcp2 at ff, 125 C, 1.62 V | folding source at ss_cold |
|---|---|---|
| 12/2 | 0.0 mV | 66 mV |
| 13/2 | 14 mV | 60 mV |
| 14.5/2 (kept) | 30 mV | 51 mV |

(`signoff sim signoff/lecsa.toml ota` at ss_cold and ff_hot, each at both ends of the range.)

## NMOS-side booster offset on ib1 when cold

With the boosters in, `ota_offset1` read 2.85 mV at ss_cold against 1.5 mV, and
`offset_3sigma` 26.6 mV against 20 mV (`signoff sim signoff/lecsa.toml ota_offset offset`,
30 samples). In the worst sample OTA 1's sn2 sat at 45 mV while the booster's reference rn1
was at 99 mV, so the mirror device xmmr2 was in triode (vds 58 mV against 62 mV). On ib1 at
-40 C the booster's PMOS pair runs on 0.35 uA a side, and its folded branches on about 1 uA,
so a current mismatch in its mirror (3/0.5, weak inversion) is divided by a small gm. One 30%
mismatch of that mirror was a 33 mV offset at the booster's input. Two causes and fixes:
- The booster cascodes (1.25/0.4) ran at twice the density of the replica unit, so the
  booster's folding nodes sat at or under rn1 and its current sinks near triode. They went to
  5/0.4, which puts the folding nodes about 20 mV above rn1.
- The mirror went to 1.5/1.5, in strong inversion with 2.25 um² of gate, so that its
  mismatch adds about 1 mV at the booster's input. Its source-gate voltage then left the
  cascode xmbnc1 on the diode side 23.6 mV in triode on OTA 3 at vcm - 0.35 V with ss devices
  at 125 C, 1.62 V and the passives low (`make crossings`), so the mirror went on to 3/1.5,
  which keeps that cascode 14.7 mV in saturation there and `ota_offset1` at 1.12 mV at
  ss_cold.

The NMOS-side loop still crosses over at 24 to 30 MHz with 73 to 80 degrees. With both
changes `ota_offset1` reads 0.96 to 1.16 mV and `offset_3sigma` at most 16.6 mV at the three corners.
