# LECSA third-order switched-capacitor lowpass

LECSA is a third-order switched-capacitor lowpass filter on SKY130 for the readout channel of a
sensor chip. It passes 0 to 40 kHz with 0.5 dB ripple at a 1 MHz clock and holds its response
within 3% over 1.62 to 1.98 V and -40 to 125 C. The input is single-ended about a mid-supply
reference `vcm` that is supplied from outside.

The three integrators realise a strays-insensitive design graph of form 2 (SDG2) from "Synthesis
of strays-insensitive switched-capacitor filters with a biphase clock" (doctoral thesis,
Eindhoven University of Technology, section 5.1). The input is sampled in phase 1 alone and
reaches integrator 3 through the floating-node branch C0, whose bottom-plate stray keeps its
charge. No sample-and-hold amplifier is needed ahead of the filter. H(z) is fitted in the
z-domain on the whole-unit capacitor network, so the fitted H(z) below is exactly what the unit
counts realise. The filter contains its own bias and clock generator and needs only `clk`,
`vcm` and the supply.

```
            C1 (phase 1)      C2 (sampled in phase 1)    C3 (phase 1)
vin --o-----------+------------------+-------------------------+
      |           v                  v                         v
      |       [ INT1 ] --C12-->  [ INT2 ] ------C23------>  [ INT3 ] --+--> vout
      |           ^                | ^                        ^  ^  |  |
      |           +------C21-------+ +---------C32------------+  +-Ca+ |
      +---------------- C0, floating-node branch ------------>+        |
                                                                       v
                                                               next stage, 2 pF
clk --> [ CLKGEN ] --> p1 p1d p2 p2d and complements
        [ BOOST ] ---> lifted phases for the switches at vcm and the virtual grounds
        [ BIAS ] ----> ib1 ib2 ib3, one reference current per OTA
vcm --> OTA non-inverting inputs, vcm side of every branch, boost cells
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vin` | input | signal, single-ended about `vcm`, sampled at the end of phase 1 |
| `vout` | output | filter output about `vcm`, held by integrator 3 through phase 2 |
| `vcm` | input | mid-supply reference, driven from outside |
| `clk` | input | bench clock, phase 1 while high |
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference `vcm` | | vdd/2 | | V |
| Clock frequency | | 1 | | MHz |
| Clock duty cycle | | 50 | | % |
| Clock rise and fall time | | 2 | | ns |
| Input amplitude (THD condition) | | 0.5 | | Vpp |
| Load on `vout`, to `vss` | 2 | 2 | | pF |

Only the 1 MHz clock has been simulated. The testbenches drive `clk` through 50 ohm, `vin`
through 100 ohm and `vcm` through 20 ohm, and load `vout` with a 2 pF cap_mim_m3_1 that stays
connected. A smaller load on `vout` lowers OTA 3's phase margin in phase 2 and in the
non-overlap gap, and at 1 pF it fails the specification's 60 degrees. The three corners are:

| Corner | Process | vdd | Temperature | res and cap | vcm |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 0.9 V |
| ss_cold | ss | 1.62 V | -40 C | high | 0.81 V |
| ff_hot | ff | 1.98 V | 125 C | low | 0.99 V |

## Transfer function

The design values below belong to the fitted H(z), in ascending powers of z^-1 at fs = 1 MHz.
The filter inverts: at DC, vout - vcm is -1.106 times vin - vcm.

| Coefficient | z^0 | z^-1 | z^-2 | z^-3 |
|---|---|---|---|---|
| Numerator | -0.021428571 | 0.014172932 | -0.020714286 | 0.014285714 |
| Denominator | 1.0 | -2.560338346 | 2.236992481 | -0.664285714 |

| Design value | Value | Unit |
|---|---|---|
| DC gain | -1.106 | V/V |
| Passband ripple, 0 to 40 kHz | 0.489 | dB |
| -3 dB frequency | 50.57 | kHz |
| Attenuation at 200 kHz | 40.29 | dB |
| Slowest pole time constant | 9.34 | clock periods |

## Electrical characteristics

We take min, typical and max over the corners tt, ss_cold and ff_hot, and typical is tt. The
figures in this table come from the whole CI run, `.ci/run` on a clean clone of commit
30e97e5 on 2026-12-25; the later CI runs on commits d1c38e7 and ca7857c printed the same
figures, and the strays rows come from the run on ca7857c. The run on ca7857c met every row
and ended SIGNOFF FAIL on one planted fault that the THD row no longer catches, which is now
listed (see Not met); `signoff run signoff/lecsa_int3.toml` ended SIGNOFF PASS. Integrators 1 and 2 are not drawn and their
locked rows have no configuration yet, so the filter as specified is not signed off as a
whole (see Not met). Limits are the specification's, and those marked (own) are the project's
own rows.

The view says what was simulated. *Extracted* means integrator 3 extracted from its layout,
with its OTA, switches and arrays, inside the schematic filter (signoff's report names these
rows schematic, because the other blocks have no layout). *Schematic* means every block is its
schematic with estimated wire and bottom-plate loads. The `stability` and `noise` testbenches
split each OTA from its network, so they simulate integrator 3's schematic.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |
|---|---|---|---|---|---|---|---|
| Passband error against the fitted H(z) | 0 to 40 kHz | 0.0071 | 0.0079 | 0.0095 | dB | at most 0.3 | extracted |
| -3 dB frequency against 50.57 kHz | | +0.004 | +0.017 | +0.017 | % | within 3 | extracted |
| Attenuation at 200 kHz | | 39.96 | 39.96 | 40.01 | dB | at least 30 | extracted |
| Output offset | whole-filter transient, nominal devices | 0.49 | 0.49 | 0.62 | mV | within 20 | extracted |
| Output offset at 3 sigma | tt, 30 mismatch samples, 5 mV injection share on each side | -13.2 | | 14.5 | mV | within 20 | schematic |
| Supply current | clocked, input at `vcm` | 341.2 | 490.9 | 732.2 | uA | at most 800 at tt | extracted |
| Output noise, 0 to 40 kHz | estimate from .noise and kT/C | 97.2 | 110.7 | 130.8 | uVrms | at most 200 | schematic |
| Phase margin, OTA 1 / 2 / 3 in its integrator | worse phase | 79.1 / 92.1 / 69.8 | 79.5 / 92.3 / 70.0 | 79.7 / 92.7 / 70.2 | deg | at least 60 | schematic |
| Phase margin, OTA 1 / 2 / 3 in the non-overlap gap | every switch open | 71.1 / 69.9 / 69.8 | 71.9 / 70.5 / 70.0 | 72.4 / 70.9 / 70.2 | deg | at least 60 (own) | schematic |
| The same at -40 C, 1.98 V | every switch open | 69.7 / 68.0 / 67.5 | 70.5 / 69.0 / 68.5 | 71.3 / 69.9 / 69.4 | deg | at least 60 (own) | schematic |
| Integrator 3 error at 470 ns into phase 1 | OTA 2 driving C23 | 0.0007 | 0.0007 | 0.0469 | % | at most 0.1 (own) | extracted |
| The same at 125 C, 1.62 V | OTA 2 driving C23 | 0.0093 | 0.0093 | 0.0525 | % | at most 0.1 (own) | extracted |
| Passband change, C0's value on C0's floating node | tt | | 0.0020 | | dB | at most 0.05 (own) | extracted |
| Passband change, a stray on every bottom-plate node | tt | | 0.0025 | | dB | at most 0.05 (own) | extracted |
| Least charge taken by a bench stray | tt | | 9.12 | | fC | at least 1 (own) | extracted |
| Bias start-up ratio, ib1, ib2 and ib3 | 100 us supply ramp, -40 and 125 C | 1.00 | 1.00 | 1.00 | | 0.95 to 1.05 | schematic |
| Output offset after power-up from zero | 20 us ramp of vdd, vcm and clock, read after 100 periods | 0.18 | 0.18 | 0.62 | mV | within 20 (own) | extracted |
| Output drift over the last ten periods of the power-up | | -79.1 | -49.9 | -38.2 | uV | within 1000 (own) | extracted |

Noise is an estimate because ngspice has no periodic noise analysis. The OTA noise from .noise
in each integrator (flicker in band, white noise folded into the band) is added to the kT/C of
every sampling capacitor through its noise transfer. The supply current is judged at tt alone.

The block testbenches of the same run give these figures, all from the schematic:

| Block figure | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|
| OTA gain over vcm ± 0.35 V, worst of OTA 1 on ib1, OTA 2 on ib2 and OTA 3 on ib3, each into its larger phase load | 102.92 | 105.25 | 105.25 | dB | at least 70 (own) |
| The same at 125 C, 1.62 V | 89.05 | 93.31 | 95.70 | dB | at least 70 (own) |
| Least vds - vdsat of the main devices of the three OTAs on their own currents, outputs at vcm and vcm ± 0.35 V, also at 125 C, 1.62 V | 32.6 | 46.0 | 64.4 | mV | at least 0 (own) |
| Error 470 ns after each OTA's own largest step in its charging-phase feedback, worst of the three, also at 125 C, 1.62 V | 0.000020 | 0.00014 | 0.00089 | % | at most 0.1 (own) |
| Least gain-booster loop margin, loop broken at its output, standing and slewing, on OTA 3 and OTA 1, also at 125 C, 1.62 V and at -40 C, 1.98 V | 61.3 | 65.4 | 69.6 | deg | at least 60 (own) |
| OTA unity-gain frequency, on ib2 into 8.73 pF, also at 125 C, 1.62 V | 7.67 | 10.16 | 13.08 | MHz | at least 6 (own) |
| OTA 1 unity-gain frequency, on ib1 into 4.84 pF, also at 125 C, 1.62 V | 7.49 | 9.92 | 12.85 | MHz | at least 6 (own) |
| OTA slew rate, on ib3 into 8.73 pF, also at 125 C, 1.62 V | 5.60 | 8.92 | 14.02 | V/us | at least 5 (own) |
| OTA phase margin in unity feedback, ib2 / ib1, also at -40 C, 1.98 V | 79.1 / 71.0 | 80.8 / 74.0 | 81.0 / 74.0 | deg | at least 60 (own) |
| OTA input offset, one sigma, ib2 / ib1, 30 mismatch samples at tt | | 0.84 / 1.00 | | mV | at most 1.5 (own) |
| OTA input noise, 1 Hz to 40 kHz, on ib2 | 15.94 | 16.25 | 17.32 | uVrms | at most 20 (own) |
| Switch on-resistance over vcm ± 0.35 V | | | 1.10 | kohm | at most 4 (own) |
| Non-overlap of p1 and p2 | 10.1 | | 17.3 | ns | 5 to 25 (own) |
| Bias outputs ib1 / ib2 / ib3 at tt | | 5.03 / 10.05 / 15.08 | | uA | 4.5 to 5.5 / 9 to 11 / 13.5 to 16.5 (own) |
| Bias outputs ib1 / ib2 / ib3 over the corners | 3.60 / 7.19 / 10.79 | | 7.33 / 14.66 / 21.98 | uA | judged at tt alone |

The min and max of the rows marked "also at" take in the figures at 125 C and 1.62 V or at -40
C and 1.98 V at each process corner. The bias outputs follow absolute temperature over the
resistor, so that each OTA keeps its gm; their figures over the corners come from the `ota`
bench's bias block.

![Magnitude response at three corners](response_corners.png)

![Passband error at three corners](passband.png)

Both plots come from the `response` bench of the CI run above (commit 30e97e5, extracted view,
100 idle periods and 100 periods of record, `doc/plots.py datasheet` on its run folder). The
passband error stays within 0.01 dB, so the 0.3 dB limit is off the scale of the second plot.

## OTA

Each integrator has the same OTA (`spice/lecsa_ota.sp`), a folded cascode with an NMOS input
pair, run on its own bias current: ib1 (5 uA at tt) for OTA 1, ib2 (10 uA) for OTA 2 and ib3
(15 uA) for OTA 3. The tail is 5.6 times the reference, set by 5 V/us into OTA 3's phase-1 load
at ss_cold. Each cascode gate comes from a replica of its stack, whose triode bottom units
follow the saturation voltage of the device below the cascode over process and temperature.
The cascodes are short (l=0.4), so that their gate-source capacitance keeps the folding node's
pole well above the light phases' crossover: unboosted (booster outputs tied to the replica
gates in a scratch copy, `signoff sim signoff/lecsa.toml stability` at the three corners and at
-40 C, 1.98 V, 2026-12-24), every OTA kept at least 70.6 degrees in phase 2 and in every
non-overlap gap.

The output-side cascodes are gain-boosted. Each booster is a small folded cascode that holds
its cascode's source at the replica's middle node and is compensated by a gate capacitor at
its output (about 0.33 pF on the PMOS side, 0.1 pF on the NMOS side). The PMOS cascode's
booster has an NMOS pair and pulls down through one long NMOS, so that its output reaches the
low gate voltage that the cascode needs when cold and slewing; the NMOS cascode's booster has a
PMOS pair in its own n-well. The two boosters draw 1.2 ib an OTA (36 uA for the three OTAs at
tt) and add 20 transistors to each OTA.

In the CI run above, at the three corners and at both ends of the supply and temperature
range: the OTA gain over the output range is at least 89.05 dB (it was 53.28 dB at 125 C, 1.62
V before the boosters, CI run on commit 7adc741); each booster loop keeps at least 74.7 degrees
at its standing current and 61.3 degrees while the OTA slews (ss_cold); the boosters of OTA 3
cross over at 15.3 to 24.0 MHz, above OTA 3's phase-1 loop crossover (9.3 to 15.7 MHz in the
`stability` bench of the same run); every booster device keeps at
least 31.4 mV of vds - vdsat over vcm ± 0.35 V, and each booster output stays at least 0.250 V
from its rail there and 0.218 V during the large steps. The booster rows fail when the PMOS-side
compensation is left out (planted fault, -16.98 to -21.80 degrees).

## Model figures

THD is taken from a real-number SystemVerilog model (`model/lecsa_model.sv`, run in Icarus)
because a coherent 5 kHz record is too long for a transistor transient in CI. The model moves
charge through the same branches as the circuit in each phase, and an OTA that drives the next
integrator (OTA 2 into C23 in phase 1, OTA 1 into C12 in phase 2) takes that branch's charge
step out of its phase load and settles back before the driven integrator takes its charge. Its
OTA parameters (DC transfer as a table, slew current, crossover and phase margin in each phase) are measured
at each corner from the OTA testbenches, fed by the bias block and loaded as the design file
gives. The model's impulse response is compared sample by sample with a whole-filter transistor
impulse response at the same corner.

| Figure | tt | ss_cold | ff_hot | Unit | Limit | View |
|---|---|---|---|---|---|---|
| THD at 0.5 Vpp and 5 kHz, harmonics 2 to 10 | -132.3 | -131.6 | -129.1 | dBc | at most -60 (stretch -66) | model |
| THD at 0.5 Vpp, 125 C, 1.62 V | -121.5 | -123.0 | -119.3 | dBc | at most -60 | model |
| THD at 0.92 Vpp, 125 C, 1.62 V | -83.9 | | | dBc | stretch, at most -60 | model |
| Impulse response, largest sample difference | 0.178 | 0.146 | 0.200 | % of peak | at most 0.3 | model and extracted |
| -3 dB frequency, model against transistors | +0.001 | -0.001 | +0.019 | % | within 2 | model and extracted |

The model figures come from the `model` bench of the CI run on commit ca7857c (2026-12-25). The model carries the OTAs alone. The switches' on-resistance and charge
injection, the clock generator and the bias block's own behaviour are left out, so its THD is
that of the OTAs. The stretch limits are printed and gate nothing. The transistor deck of the
impulse comparison runs at reltol 1e-4 and moves by 0.009% of the peak against the same deck at
1e-5, so the 0.15 to 0.20% left is the model's, most of it a first sample 1.1% short in the
transistors (`doc/failures/model-impulse-difference.md`). The planted model fault (integrator 3
takes C23's charge at OTA 2's output just after the step) reads 54.1% there at the three
corners. With the planted OTA fault (the leg that feeds the NMOS cascode's replica stack of
every OTA drawn at l=16) the model read -104.9, -103.3 and -101.6 dBc at tt, ss_cold and ff_hot
and differed from that run's transistors by 0.179, 0.334 and 0.352% in the impulse, so the
impulse row fails at ss_cold and ff_hot and the THD row no longer fails. Its earlier catch by
the THD row (-35.3 and -19.5 dBc) came from the polynomial fit of the faulted OTAs' transfer,
and the miss is listed (`lecsa:faults:ota_cascode_bias_current_thd`).

### Transistor THD

The transistor THD comes from `make thd-transistors` (`signoff sim benches/lecsa_thd.toml
thd_transistors`, outside CI, on the circuits of commit 0bb3b3b with integrator 3 extracted,
2026-12-25). It runs 150 periods to settle and records 400, two cycles of 5 kHz, and runs the
same deck at a tenth of the amplitude at once. The floor is the small tone's THD less 20 dB, so
a harmonic of the filter stands 40 dB (second) to 60 dB (third) above it and a solver error
does not (`doc/failures/thd-solver-floor.md`).

| Point | Amplitude | reltol | Transistors | Floor | Model | CPU s a thread |
|---|---|---|---|---|---|---|
| tt | 0.25 V | 1e-5 | -106.6 dBc | -129.1 dBc | -132.3 dBc | 3118 |
| tt, 125 C, 1.62 V, vcm 0.81 V | 0.25 V | 1e-5 | -106.6 dBc | -135.1 dBc | -121.5 dBc | 2554 |
| tt, 125 C, 1.62 V, vcm 0.81 V | 0.40 V | 1e-4 | -96.2 dBc (tone only) | not run | -102.2 dBc | 755 |
| tt, 125 C, 1.62 V, vcm 0.81 V | 0.46 V | 1e-4 | -78.3 dBc | -127.2 dBc | -83.9 dBc | 1427 |

The 0.40 V transistor figure comes from a shorter run of the same deck (100 periods to settle,
one cycle recorded, plain ngspice). At 0.5 Vpp the transistor THD is a second harmonic of 1.29
uV at both points, whose source has not been found, and the model reads 15 to 26 dB better, so
it does not yet carry what sets the transistor figure (`model_thd_second_harmonic`). The
transistors reach -80 dBc from 0.46 V, where OTAs 2 and 3 swing 0.56 and 0.54 V about vcm,
inside the model's table of their DC transfer. There the model reads 5.6 dB better than the
transistors, and it breaks about 10 mV of amplitude later (`model_thd_large_amplitude`,
`doc/failures/thd-solver-floor.md`).

![Model output spectrum at tt](model_spectrum.png)

![Impulse response at tt, model and transistors](impulse.png)

Both plots come from the CI run on commit 30e97e5 (`doc/plots.py datasheet` on its run folder):
the spectrum from its model bench at tt, and the impulse plot from that bench's model and
transistor impulses with the tt record of its `response` bench.

## Clocking

Phase 1 runs while `clk` is high and phase 2 while it is low. The clock generator makes the
non-overlapping phases `p1` and `p2` and the delayed phases `p1d` and `p2d`, which fall at least
0.5 ns after the plain ones. Switches at a virtual ground or at `vcm` use the plain phases and
open first, so their charge injection does not depend on the signal. The four boost cells lift
the gates of those switches to about vcm + 0.9 vdd. Every other switch bootstraps its NMOS gate
to the switched node plus vdd while it is on.

`vin` is taken at the end of phase 1, and the network reads it in phase 1 alone. The `response`
testbench returns its input pulse to `vcm` 100 ns into phase 2, so a branch that read `vin` in
phase 2 would show in the response.

## Output sampling

Integrators 1 and 3 take charge in phase 1 and integrator 2 in phase 2. `vout` therefore moves
in phase 1 and is held by integrator 3 through phase 2. The next stage must sample `vout` at the
end of phase 2, before `clk` rises. The `response` testbench reads `vout` 30 ns before the
rising edge of `clk`, and the response figures and plots are taken at that instant, as is the
transistor impulse response of the model run. Earlier instants in phase 2 have not been
characterised.

## Reference vcm

`vcm` must be held at vdd/2 by a source outside the filter, because LECSA has no reference
buffer. It drives the non-inverting inputs of the three OTAs and the `vcm` side of every switched
branch. It also supplies the lift charge of the four boost cells, each of which carries the
bottom plate of its 0.5 pF bootstrap capacitor to `vcm` once a period. The load is therefore
switched, and its charge is drawn at the phase edges. The testbenches drive `vcm` from a fixed
source through 20 ohm, and a weaker reference has not been simulated. Offsets are measured
against `vcm`.

## Start-up

The bias block is a beta multiplier in weak inversion with a start-up leg that lets go once the
loop runs. ib1, ib2 and ib3 are two, four and six units of its output mirror, so all three start
with the core. The `startup` testbench ramps the supply from 0 over 100 us and compares ib1, ib2
and ib3 20 us later, each with a copy of the same block started at its running point, at -40 and
125 C. It prints no ratio if a copy is below half its design current or if the start-up leg still
carries more than 1% of ib1. The planted fault that removes the start-up leg fails it.

The `powerup` testbench starts the whole filter from zero: vdd, vcm and the clock's amplitude
rise together over 20 us and no node has an initial condition. After 100 periods, 8.6 time
constants of the slowest pole past the end of the ramp, it reads the output's clock-sampled
distance from `vcm`, its drift over the last ten periods, the three bias currents in the filter
and the lift of each boosted phase line. Its rows would fail for an output held at a rail, a
bias that has not started and a boost cell that has not charged. Its figures are in the table
of results above.

## Corner crossings

CI's corners pair slow with cold and fast with hot. The OTA, booster, settling and stability
rows are also held by CI at 125 C and 1.62 V and at -40 C and 1.98 V (rows named `*_hot_low`
and `*_cold_high`, at each process corner with its own passives); their figures are in the
table of results in the README. Each block's shortest testbench also ran once, outside CI, at
the five crossings below, with `powerup` at ss_hot_low and ff_cold_high (`make -j4 crossings`
on commit a10c1fc, 2026-12-24, the design of this datasheet; every table in
`doc/crossings.md`). `settling` and `powerup` are from the extracted view and every other
block figure from the schematic.

| Crossing | Process | vdd | Temperature | res and cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 125 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 125 C | high |

Every block row held at every crossing. The OTA gain over vcm ± 0.35 V was at least 88.5 dB
(`ota_gain_hot_low`, ss devices at 125 C and 1.62 V with the passives low), every main device
of the three OTAs stayed saturated with at least 21.7 mV, and every booster device with at
least 14.7 mV. The least booster loop margin was 62.7 degrees, the lowest gap margin 65.4
degrees, the lowest OTA slew rate 8.11 V/us, the lowest unity-gain frequencies 7.61 MHz (OTA 2
and 3) and 7.37 MHz (OTA 1), the largest error after an OTA's own step 0.0002% and the
integrator 3 error at most 0.052% (ss_hot_low). After a power-up from zero the output offset
was 0.48 mV at ss_hot_low and 0.85 mV at ff_cold_high. The largest switch on-resistance was
1.73 kohm, the non-overlap 6.48 to 23.8 ns and the delayed-phase delay at least 0.512 ns
(ff_cold_high, against 0.5 ns). The
bias currents follow absolute temperature over the resistor: at ff_hot_low ib1, ib2 and ib3
were 7.15, 14.29 and 21.43 uA, outside the windows that are judged at tt alone.

The whole filter ran once at ff_hot_low, where the OTA currents are highest, on the same
commit (`signoff sim crossings/lecsa_crossings.toml response --corner ff_hot_low`, extracted
view). Every row was met:

| Figure | ff_hot_low | Limit |
|---|---|---|
| Passband error against the fitted H(z) | 0.0096 dB | at most 0.3 dB |
| -3 dB frequency against its design value | +0.005% | within 3% |
| Attenuation at 200 kHz | 39.92 dB | at least 30 dB |
| Output offset | 0.37 mV | within 20 mV |
| Supply current | 693.6 uA | at most 800 uA at tt |

At ss_hot_low, where the settling is slowest, the whole filter last ran on commit 56dfbab with
an earlier OTA (every row met, `doc/crossings.md`); it was not run again on the boosted OTA.

## Capacitor mismatch

The kit draws a mismatch for each cap_mim_m3_1 instance, with a sigma of 2.8% times the unit
over the square root of its area in um². `make cap-mismatch` draws every unit of the whole-unit
network 2000 times with seed 1 and evaluates the charge model of the filter for each draw. Its
run of 2026-12-23 gave:

| Figure | Mean | 3 sigma | Worst of 2000 |
|---|---|---|---|
| -3 dB frequency against its design value | -0.003% | 0.415% | 0.581% |
| Largest passband error against the fitted H(z), 0 to 40 kHz | 0.023 dB | 0.059 dB (mean plus 3 sigma) | 0.083 dB |

The estimate covers the arrays alone. The switches, the finite OTA gain and the layout are not in
the charge model.

## Capacitance and area

Each virtual ground has its own unit capacitor (0.5 pF at integrator 1, 0.25 pF at integrator 2,
0.1 pF at integrator 3). Counted from the netlists, every MIM of the filter adds up to 47.18 pF
(`tests/test_sdg2.py`, whose sums are listed misses against the 40 pF design budget):

| Group | Capacitance (pF) |
|---|---|
| Unit arrays and OTA load capacitors | 43.64 |
| Boost cells | 2.00 |
| Switch bootstrap capacitors (100 fF each) | 0.94 |
| Clock generator | 0.60 |
| Total | 47.18 |

The bias block has no capacitor.

![Integrator 3 layout](layout_int3.png)

Integrator 3 alone is drawn (`make layout-png`). Its 194 units sit in a 14 by 14 common-centroid
array inside a ring of dummies, and each OTA's replica stacks sit beside the cascodes and the
mirror that they copy, the PMOS replica in its own n-well. Each gain booster sits beside the
cascode that it drives, with its compensation device between them. The cell is 78,357 um² with
3,263 fF of extracted wiring capacitance (`signoff run signoff/lecsa_int3.toml` in the CI run on
commit 30e97e5, DRC clean in KLayout and Magic, LVS matched 298 devices and 19 ports). Integrators 1 and 2, the bias, the clock
generator and the boost cells are not drawn, so no area is given for the whole filter.

## Not met

Every item below stands in the pending list (`signoff/pending`), and no release is cut while one does.

| Item | Figure or state | Reason |
|---|---|---|
| Capacitance total (`capacitance_total`) | 47.18 pF against the 40 pF design budget | the arrays and OTA loads alone add up to 43.64 pF |
| Supply current against its 400 uA design budget (`supply_budget`) | 490.9 uA at tt (CI run on commit 30e97e5, 2026-12-25) | the slew rate at ss_cold sets each OTA's tail, a class-A folded cascode draws a little more than twice its tail, the replica-biased OTAs drew 20.1 uA more than the self-cascode ones did (451.9 against 431.8 uA), and the gain boosters add 1.2 ib an OTA (39.0 uA more than commit 7adc741); the specification's 800 uA is met |
| Current of the PMOS-side booster's folding sources (`booster_fold_current`) | 0.305 ib against the booster tail's 0.308 ib at ss, -40 C, 1.62 V (operating point of one OTA on an ideal 15 uA reference, 2026-12-25) | a fully steered booster pair can empty its branch at that corner; no row fails, and the error after each OTA's largest step stays at 0.00089% at ss_cold |
| Drawing of integrators 1 and 2 (`layout_int1`, `layout_int2`) | not drawn | their locked rows are judged by no configuration yet |
| Phase-2 coupling of C0's floating plate (`int3_floating_node_coupling`) | 3.5 fF from vin in the drawn integrator 3, about 1.3% of C0's direct term | no row bounds a read of vin in phase 2 |
| Model THD at large amplitude (`model_thd_large_amplitude`) | -83.9 dBc in the model against -78.3 dBc on transistors at 0.46 V, 125 C, 1.62 V | the model settles with the loop of vcm near the edge of the range, likely cause, not run |
| Model THD at 0.5 Vpp (`model_thd_second_harmonic`) | -132.3 dBc in the model against -106.6 dBc on transistors at tt | the transistors' second harmonic of 1.29 uV is not in the model |
| Planted fault of the THD row (`lecsa:faults:ota_cascode_bias_current_thd`) | THD -104.9 to -101.6 dBc with the fault, against -60 | the fault's OTAs keep 88 to 92 dB of gain, so a faithful model no longer shows it in THD; the impulse row still catches it |
