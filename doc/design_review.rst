Design review of the LECSA plan
===============================

The plan was reviewed before design work by hand calculation and small Python fits of the
target H(z); no circuit was simulated in that round. A second set of cases came from a later
reading of the plan, the T, M, U and V rows from readings of the landed design, and the W rows from a reading of
the plan's change to the OTA. Each finding
is listed with the case that fails, its severity, the fix taken (or the reason for none) and
the test or run that now covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain transmission gate at mid-supply is about 0.1 V below threshold on both devices
       at ss, -40 C, 1.62 V (about 200 kohm), so charge transfer is incomplete there.
     - blocking
     - Every switch (``lecsa_tg``) bootstraps its NMOS gate to the switched node plus vdd while on.
     - ``switch`` bench (on-resistance over vcm +- 0.35 V at every corner); ``response`` at ss_cold.
   * - R2
     - The first impulse sample is small, so integrator 3 needs a large spread; one common
       0.5 pF unit gives 85 to 120 pF, and rounding moved f-3dB by 18% in one trial.
     - major
     - One unit per virtual ground (0.5, 0.25 and 0.1 pF), the real zero is a fit variable
       weighted by capacitance, and the whole-unit network is the design (36.6 pF of arrays and
       3 pF of OTA load capacitors).
     - Charge-conservation check within 0.01 dB in ``design/synth.py``; the total-capacitance
       bound in ``tests/test_sdg2.py``; ``response.f3db_error_pct``.
   * - R3
     - OTA 2 drives C23 into the virtual ground of integrator 3 while OTA 3 settles; at 50 uA
       each the cascade leaves 5.8% unsettled.
     - blocking
     - OTA currents scale with ib (5, 15 and 15 uA); the loads come from the generated design file.
     - ``settling`` bench (integrator 3 error at 470 ns into phase 1); ``response.supply_ua``.
   * - R4
     - Two switches in series add about 60 ns of R*C to the settling of the largest branch.
     - major
     - Switch on-resistance budget of about 4 kohm at ss_cold.
     - ``switch`` bench; ``settling`` bench, which includes the real switches.
   * - R5
     - The filter starts off vcm and its slowest pole rings for many periods, so a short idle
       window reads the ring as offset and response.
     - blocking
     - ``.ic`` at vcm on virtual grounds, OTA outputs and the floating node; 100 idle periods
       (over ten time constants of the slowest pole); the post refuses a drift above 20 uV.
     - ``response``; ``tests/test_response_post.py`` refuses a synthetic decaying leftover.
   * - R6
     - In a held phase no DC path reaches the virtual ground, so the stability and noise
       benches would work from a railed operating point.
     - blocking
     - Those benches alone put a noiseless 100 Mohm across each integrating capacitor and void
       their figures unless every OTA output is within 50 mV of vcm.
     - ``stability`` and ``noise`` print the operating points; ``tests/test_stability_post.py``.
       A copy of ``stability`` without the holding resistors, run once at ff_hot, put OTA 1 at
       980 mV from vcm and was voided.
   * - R7
     - With the start-up leg broken the ramped and reference runs both stay at zero current and
       the ratio reads 1.
     - blocking
     - The reference starts from the running state by ``.ic``; no ratio is printed if it is
       below half the design current or if the start-up leg still conducts.
     - Planted fault ``tests/faults/no_startup.patch`` must fail ``startup``.
   * - R8
     - The unity-gain frequency falls below 6 MHz at 125 C, 1.62 V with res and cap high.
     - major
     - Weak-inversion bias core whose outputs are all mirror units of the core, so gm follows
       1/R (row U1).
     - Own rows ``ota_ugf_hot_low`` and ``ota_ugf1_hot_low`` at 125 C, 1.62 V at the three
       process corners in CI; lowest 7.80 and 7.62 MHz at ss (CI run on commit 30e97e5).
       ``make crossings`` adds res and cap high with ff (7.34 and 7.02 MHz, commit 4422b02).
   * - R9
     - Nine whole-filter transients of about 300 periods may not fit the CI time on 2 cores.
     - major
     - Transient time measured and recorded in the README; the model bench keeps its own
       transistor impulse to 70 periods at reltol 3e-4.
     - The whole ``.ci/run`` on two cores, timed and recorded in the README: 48.6 minutes on
       commit d1c38e7 and 64.4 minutes on commit 30e97e5 (gain-boosted OTAs, the same work and
       figures on a slower machine state) and 44.6 minutes on commit 7adc741, each with no
       other run on the machine; 102.0 minutes on commit 62ab03c while
       a six-core run shared it, after KLU and a shorter ``strays`` record took it down from
       116.4 (``doc/failures/ci-time-two-cores.md``).
   * - R10
     - Integrators 1 and 3 take charge in phase 1, so vout moves in phase 1 and holds only
       through phase 2.
     - minor
     - The next stage samples at the end of phase 2.
     - ``response`` samples at the end of phase 2.
   * - S1
     - An impulse held for a whole period cannot show a branch that wrongly reads vin in phase 2.
     - major
     - The input pulse covers phase 1 alone and is back at vcm 100 ns into phase 2.
     - ``response``; in ``tests/test_sdg2.py`` the charge model with the C0 switch left closed
       in phase 2 matches the design under a held impulse and departs from it under the bench's
       impulse.
   * - S2
     - In the operating point of the stability and noise benches the bootstrap capacitors are
       open, so the switches of the frozen phase may not conduct.
     - major
     - Each bootstrapped gate is tied to a bench supply at vcm plus vdd (or 0 V) through a
       noiseless 1 Mohm; the figures are void if a conducting switch is above 8 kohm.
     - ``stability`` and ``noise`` print the largest on-resistance of each phase;
       ``tests/test_bench_netlists.py`` checks that every switch is tied and checked. A copy of
       ``stability`` without the ties, run once at ss_cold, read 11 Mohm and was voided.
   * - S3
     - The noise estimate took OTA noise at its own output and scaled flicker as if folded.
     - major
     - The design file holds each OTA's input-to-vout transfer over 0 to 40 kHz; flicker is
       integrated in band through it and only the white part is folded.
     - ``noise``; ``tests/test_noise_offset_post.py``.
   * - S4
     - Mismatch offset and charge-injection offset could each use the whole 20 mV.
     - major
     - ``response`` withholds its offset figure above 5 mV; ``offset`` shifts every mismatch
       sample by 5 mV up (locked row) and down (own row ``offset_3sigma_low``).
     - ``offset``; ``tests/test_response_post.py`` and ``tests/test_noise_offset_post.py``.
   * - T1
     - The OTA benches ran on ideal 15 and 5 uA sources, while the constant-gm bias gives about
       0.67 times that at ss_cold; OTA 3 then slews near 3 V/us into its 9.7 pF phase-1 load.
     - blocking for the model
     - ``ota`` and ``ota_offset`` take ib1, ib2 and ib3 from an instance of ``lecsa_bias`` and
       load each OTA with a design-file phase (OTA 3 in its worst, phase 1, 8.73 pF; OTA 1 in
       its unity-feedback phase 2, 4.02 pF with its 2.18 pF load, within 1% of phase 1 in loop
       bandwidth). ib2 and ib3 now come mostly from a temperature-flat share (a
       gate-source voltage over a res_high_po resistor), and the OTA is 1.27 times wider.
     - ``ota_slew`` and ``settling_int3`` at ss_cold; the bias rows ``bias_ib2`` and
       ``bias_ib3`` at every corner; ``tests/test_bench_netlists.py`` checks the bench loads
       against the design file.
   * - T2
     - The OTA gain over vcm +- 0.35 V is 44 dB at 125 C and 1.62 V, while the filter's own
       swing reaches +- 0.31 V.
     - serious
     - A 30/2 mirror, lower NMOS cascode bias, a 2/3.2 PMOS cascode bias diode and folding
       sources 4 to 8% above the tail lift it to 63 to 67 dB. The PMOS cascode still leaves
       saturation at the top of the range when hot; closing it needs a tracking cascode bias
       or gain boosting inside ``lecsa_ota``.
     - Own row ``ota_gain_hot_low`` at 125 C, 1.62 V (vcm 0.81 V) on the OTA bench, listed in
       ``signoff/pending`` with its figure; ``response`` at the worst crossing
       (``doc/crossings.md``).
   * - T4
     - Every MIM was written bottom plate first, so a layout drawn to the netlists would put
       met3 on the virtual grounds or fail LVS.
     - blocking for layout
     - Every cap_mim_m3_1 in ``spice/`` is written top plate (capm) first, top plate on the
       virtual ground or the quiet node; ``design/synth.py`` writes the arrays that way.
     - ``tests/test_drawn_cells.py`` (array top plates on g and r nodes, units and bootstrap
       capacitors top plate first); LVS of integrator 3; the planted fault
       ``tests/faults/c0_plates_swapped.patch`` must fail LVS.
   * - T5
     - Wire and bottom-plate estimates sat inside ``lecsa_ota``, ``lecsa_tg``, the arrays and
       integrator 3's network, which LVS refuses and extraction would count twice.
     - blocking for layout
     - The cells that the layout replaces hold no plain capacitor. Integrators 1 and 2 add the
       estimates of the cells they contain by hierarchical name, and the split benches add
       those of the three OTAs and of integrator 3's network. ``strays`` puts bench capacitors
       on the bottom-plate nodes by name (row U3).
     - ``tests/test_drawn_cells.py``; ``stability`` at tt gave the same margins as before the
       move (75.6, 87.6 and 68.5 degrees); LVS of integrator 3.
   * - T3
     - For 10 to 18 ns twice a period every switch of OTA 2 is open, and OTA 2 then had about
       29 degrees of phase margin (53 MHz crossover at tt).
     - serious
     - A 3 pF load capacitor at v2 (``xcl2``) gives 66 to 70 degrees in the gap. After the
       bias and OTA mends OTA 1 had 59.6 degrees in the gap at ff_hot; its load ``xcl1`` went
       from 2 to 2.18 pF, which gives 61.4 to 61.9 degrees at the three corners; more would cost
       OTA 1 its 6 MHz unity-gain frequency at ss_cold.
     - ``stability`` holds a third frozen state with every switch open (``pm1_gap_deg`` to
       ``pm3_gap_deg``, own rows ``pm_gap_int1`` to ``pm_gap_int3`` at 60 degrees); the figures
       are void unless every switch reads at least 100 Mohm; ``doc/failures/int2-gap-margin.md``,
       ``doc/failures/int1-gap-margin.md``.
   * - T6
     - The referral of the OTA offsets through the DC gains had never been checked against a
       whole-filter transient under mismatch.
     - serious
     - ``offset_filter`` runs the whole filter idle under mismatch, reads each OTA's offset at
       its virtual ground and compares the referred sum with vout.
     - Own row ``offset_referral`` at tt (two fixed-seed samples, signoff takes no single one):
       0.50 and 0.46 mV of difference, about the 0.48 mV that charge injection gives at nominal
       devices.
   * - T7
     - The capacitance total left out the boost, bootstrap and clock-generator capacitors.
     - minor
     - Every MIM of the whole filter is counted from the netlists: 49.98 pF, over the 40 pF
       budget, which is listed in ``signoff/pending``.
     - ``tests/test_sdg2.py``, two listed misses (``xfail``) with their figures.
   * - T8
     - The transient time in the README was measured under load.
     - minor
     - The CPU total of the whole run of both configurations is taken from its run folders and
       recorded in the README. Shorter idle windows and looser solver settings were tried at
       tt; 70 idle periods at reltol 2e-4 voided the drift check at ff_hot (22.9 uV), and 70
       idle periods at reltol 1e-4 voided it too (45 uV), so the decks keep 100 idle periods
       at reltol 1e-4. The record after the impulse went from 200 to 100 periods, which moves
       no response figure by more than a tenth of its margin at the three corners.
     - README benchmark; ``doc/failures/response-solver-tolerance.md``.
   * - M1
     - The model bench's own transistor impulse, 20 idle periods at the default reltol with a
       mean baseline, read the tt f-3dB 0.21% under the ``response`` bench, because the
       filter's start-up settling lies under the record.
     - major
     - A constant and the modes of the three design poles are fitted over the idle periods
       and taken off the record, at reltol 3e-4 (0.004% from the ``response`` bench at tt).
     - ``tests/test_model.py`` (settling taken off a known record, a drift of another kind
       refused); ``doc/failures/model-impulse-tolerance.md``.
   * - M2
     - The model carried an OTA's fitted transfer straight past the edge of its output range,
       and the bench took the OTA's offset for a loss of range, which refused a corner of the
       first planted fault and failed the whole CI run.
     - major
     - Beyond its range the OTA has no gain left in the model; the range is taken against the
       error at vcm. The planted fault moved to a cascode bias leg drawn at l=16, because the
       first one keeps 0.34 V of range and -72 dBc.
     - ``tests/test_model.py`` (a range under the swing fails the THD row, an offset of either
       sign leaves the range); planted fault ``tests/faults/ota_cascode_bias_current.patch``
       against ``spec:thd``; ``doc/failures/model-ota-range.md``.
   * - M3
     - A slew limit that still lets every step finish within its phase leaves no trace in
       THD, so a model test of slew that only lowers the current well under the typical one
       proves nothing.
     - minor
     - The test sets the current on either side of the rate that the largest step of a phase
       needs (about 11 mV in 470 ns at 0.5 Vpp).
     - ``test_slew_limit_below_the_needed_rate_shows_in_thd``.
   * - M4
     - The OTA DC sweep took 9 minutes a corner inside ``signoff sim``, where ngspice's
       start-up file makes it step gmin at every point, and the fault reruns it at every corner.
     - major
     - The DC transfer has its own deck with one bias block and a single sweep for the three
       OTAs, 10 mV steps and default abstol (about 20 s for both OTA decks at tt).
     - Model bench time in the README; ``doc/failures/model-ota-dc-sweep.md``.
   * - U1
     - The flat share of ib2 and ib3 was flat only where process and temperature move together.
       At the crossings ib2 ran from 10.7 to 19.6 uA, ``settling_int3`` read 0.90% at
       ss_hot_low and ``ota_slew`` 3.94 V/us at ff_hot_passives_high.
     - blocking for the range
     - Every output of ``lecsa_bias`` is a number of units of the constant-gm core (5, 10 and
       15 uA at tt), so each input pair keeps its gm over temperature. The OTA tail runs at 5.6
       times its reference, sized for 5 V/us at ss_cold where the core gives 0.72 times its
       typical current. OTA 2 takes two thirds of OTA 3's current, because it settles at a
       feedback factor of one. The traced cause at ss_cold_passives_low was the signal switch,
       whose bootstrapped gate stood 0.62 vdd above the node with cap low, so its bootstrap
       capacitor is now 100 fF. OTA 1's load went to 3 pF for its margin in the gap on its
       larger current. The bias windows are judged at tt alone, as for ib1.
     - Own rows ``ota_slew_hot_low``, ``ota_ugf_hot_low``, ``ota_ugf1_hot_low`` and
       ``settling_int3_hot_low`` at 125 C and 1.62 V, and ``ota_pm_cold_high``,
       ``ota_pm1_cold_high``, ``pm_gap_int1_cold_high`` to ``pm_gap_int3_cold_high`` and
       ``settling_int3_cold_high`` at -40 C and 1.98 V, each at the three process corners;
       ``make crossings`` for the crossings with the passives swapped (``doc/crossings.md``);
       ``doc/failures/int3-settling-hot-crossing.md``, ``doc/failures/int1-gap-margin.md``.
   * - U4
     - One PMOS diode biased the PMOS cascodes, and no diode size kept the folding source and
       the cascode saturated at both temperature ends, so ``ota_gain_hot_low`` read 63.5 to
       67.0 dB against 70 after six attempts.
     - blocking for the range
     - Both cascode gates now come from replica stacks (row V2), which keep the folding
       sources and the mirror saturated at both temperature ends. The row itself is not
       closed: judged on OTA 3's own current (row V1) it reads 57.5, 60.2 and 53.3 dB at tt,
       ss and ff, the split is spent, and it is closed by gain-boosted output cascodes (row V3).
     - ``ota_gain_hot_low`` at the three corners and ``ota_gain`` at every crossing;
       ``doc/failures/ota-hot-low-supply.md``.
   * - U2
     - The model settles each OTA alone on its own phase load, without the charge that OTA 2
       drives through C23 into integrator 3 or OTA 1 through C12, and its one tie to the
       transistors (the -3 dB frequency) hardly moves with an OTA fault.
     - serious
     - The model takes OTA 2's charge step into C23 at the start of phase 1 out of its phase
       load, lets OTA 2 slew and settle back, and gives integrator 3 C23 times where OTA 2
       ended; OTA 1 and C12 in phase 2 likewise. The transistor record's start-up settling and
       tail come from one real pole and one pair fitted to the record itself. The transistor
       deck runs at reltol 1e-4 with the pulse held through the period. Because the OTAs settle
       within the phase, the cascade moves the model's impulse by under 0.001% of its peak at
       every corner.
     - Own row ``model_impulse`` (largest sample difference, at most 0.3% of the peak): 0.178%,
       0.146% and 0.200% at tt, ss_cold and ff_hot (``signoff sim signoff/lecsa.toml model``,
       2026-12-25), against 0.009% between the transistor deck at reltol 1e-4 and 1e-5. The
       planted model fault ``model_c23_charge_at_step`` fails it at the three corners (54.1%);
       ``ota_cascode_bias_current`` fails it at ss_cold (0.334%) and ff_hot (0.352%) and not at
       tt (0.179%) in the CI run on commit ca7857c. With the OTAs' DC transfer as a table
       the same fault no longer fails the THD row (-104.9 to -101.6 dBc), and that miss is
       listed. Leaving the C23 step out
       moved nothing and is not planted. ``doc/failures/model-impulse-difference.md``;
       ``tests/test_model.py``.
   * - U3
     - ``strays`` raises the bottom-plate estimates of integrators 1 and 2 alone, so the
       floating node of C0 in the drawn integrator 3 keeps its drawn stray at every step.
     - serious
     - ``strays`` puts a plain bench capacitor to ground, behind a 0 V source, on every
       bottom-plate node that a switch drives, by its name in the extracted integrator 3 and
       in the schematic integrators 1 and 2. One run has none, one has C0's value (0.2 pF) on
       C0's floating node alone, and one has the larger of that and 15% of its array on all
       nine nodes. The charge that each stray took is integrated, so a stray on a missing or
       still node is refused (a misspelt node ran to the end in ngspice and carried nothing).
     - Own rows ``strays_floating_node`` and ``strays_insensitive`` (at most 0.05 dB at tt) and
       ``strays_charge`` (at least 1 fC): 0.0020 dB, 0.0025 dB and 9.12 fC (``signoff sim
       signoff/lecsa.toml strays --corner tt``, 2026-12-25); C0's floating node took 60.3 fC
       from vin in the impulse's phase 1 (0.2 pF times 0.3 V) and gave back 1.4 fC in phase 2;
       ``tests/test_strays_post.py``.
   * - U5
     - The transistor THD of -104 dBc at reltol 3e-4 is harmonics of about 1.6 uV, which may be
       the solver's own error.
     - serious
     - ``benches/thd_transistors.py`` runs the deck on the tone and on a tone a tenth as large
       at once and prints the floor (the small tone's THD less 20 dB) and the margin; the
       amplitude and reltol are signoff parameters. The tolerance went to 1e-5.
     - ``make thd-transistors`` (``signoff sim benches/lecsa_thd.toml thd_transistors``,
       2026-12-25): -106.6 dBc at tt, 22.6 dB above a floor of -129.1 dBc, all of it a second
       harmonic of 1.29 uV that falls 47 dB at the small tone; -106.6 dBc at 125 C and 1.62 V
       (floor -135.1 dBc), where the model reads -121.5 dBc; -78.3 dBc at 0.46 V there (floor
       -127.2 dBc), where the model, with its OTAs' DC transfer now a table, reads -83.9 dBc.
       The model reads 15 to 26 dB better at 0.5 Vpp and 5.6 dB better at 0.46 V, so both
       comparisons are listed
       (``model_thd_second_harmonic``, ``model_thd_large_amplitude``);
       ``doc/failures/thd-solver-floor.md``; ``tests/test_thd_post.py``.
   * - V1
     - The OTA gain rows ran an OTA on ib2 into OTA 3's 8.73 pF phase-1 load, while OTA 3 runs
       on ib3, 1.5 times as much, and at the edges of the range gain falls as the current
       rises. OTA 3 on its own current read 48.8, 53.3 and 44.1 dB at 125 C and 1.62 V (tt,
       ss, ff) where the rows read 61.4, 64.5 and 56.3, and 70.7 dB at ff_hot where the row
       read 73.5.
     - blocking
     - The ``ota`` bench runs OTA 1 on ib1, OTA 2 on ib2 and OTA 3 on ib3, each from its own
       output of a copy of the bias block and into its larger phase load from the design file,
       and prints the worst gain of the three over vcm +- 0.35 V as ``ota.gain_db``, with
       ``gain1_db`` to ``gain3_db`` beside it. The crossover rows keep the lowest current into
       the larger load, and ``ota_slew`` keeps OTA 3 on ib3. On the OTA before the change of
       row V2 the same cases gave the figures above (``doc/failures/ota-hot-low-supply.md``).
     - ``ota_gain`` and ``ota_gain_hot_low`` at the three corners; the figures of the boosted OTA
       are in row V3.
   * - V2
     - At 125 C and 1.62 V on ib3 the PMOS cascode was in triode at the top of the range (vds
       0.109 V against a saturation voltage of 0.150 V at ff) while its folding source kept
       0.13 V of margin, and the NMOS cascode at the bottom (0.128 against 0.146 V) while the
       mirror kept 0.12 V. Both gates came from legs 0.42 to 5 um wide, in other model bins
       than the devices that they copy.
     - major
     - Both cascode gates come from replica stacks of units at least 7 um wide: a cascode unit
       at the cascode's current density over units of the folding source's or the mirror's
       length in triode (six 7/2 units under a 7/1 NMOS cascode unit, one 8/2 unit under a
       32/1 PMOS unit in its own n-well). The split gives the folding sources and the mirror
       the larger share and the cascodes the rest; the folding sources went to 192/2 and the
       mirror to 36/2 to lower their saturation voltages. Ten recorded attempts.
     - Own rows ``ota_sat_margin`` and ``ota_sat_margin_hot_low`` on the least vds - vdsat of
       every main device of the three OTAs at vcm - 0.35 V, vcm and vcm + 0.35 V; 41.7 mV at
       the least of the three corners and 20.2 mV at ff, 125 C and 1.62 V, 10.9 mV at the
       least of the crossings (``doc/crossings.md``); ``tests/test_ota_post.py``.
   * - V4
     - Bias-leg ratios in comments and failure notes disagreed with the sizes: xmlg1 was
       written as 0.5 ib and carried 0.68 ib, the three legs drew about 1.05 ib, not 0.78, and
       the folding source reached 10.3% above the tail against the 4 to 9% written.
     - minor
     - Every ratio in ``spice/lecsa_ota.sp`` and the failure notes is restated from the sizes
       and from the ``ota`` bench's operating points. The bias guards' design currents of
       ``ota_offset``, ``startup`` and ``powerup`` come from one include file of design
       currents, and the power-up rows are shares of them.
     - ``ota`` prints ``tail1_over_ib`` to ``tail3_over_ib``, each bias leg over ib and
       ``src_to_tail1`` to ``src_to_tail3``: tail 5.17 to 5.51 ib, folding-source bias leg 0.65
       to 0.71 ib, NMOS replica 0.44 to 0.48 ib, PMOS replica 0.64 to 0.71 ib, folding source
       1.01 to 1.10 times the tail (``signoff sim signoff/lecsa.toml ota`` at the three
       corners, each also at both ends of the range); ``tests/test_bias_currents.py``.
   * - W2
     - Judging slew on each OTA's own current would fail a row that the design meets: OTA 1's
       step per phase is a fifth of OTA 3's, so V/us is the wrong figure for it.
     - major
     - ``ota_slew`` keeps OTA 3 on ib3 into 8.73 pF, whose step is the largest. Each OTA
       takes its own largest per-phase step (its node's peak at a 0.5 Vpp input, scaled so
       that the largest reaches 0.35 V: 293, 350 and 337 mV) on its own current, in its
       charging-phase feedback with its design-file load, and the bench prints the error
       470 ns after the step as a share of it.
     - Own rows ``ota_step_settling`` and ``ota_step_settling_hot_low``, at most 0.1%:
       0.001% at most at the three corners and 0.0003% at most at the crossings.
   * - W4
     - ``settling`` stepped integrator 3's output by 41 to 42 mV at every corner, a seventh of
       the largest per-phase step, so no bench saw an OTA slew and recover within its phase.
     - major
     - The large steps of row W2. The ``booster`` bench breaks each booster's loop at its
       output, in a copy of the cell that it writes from ``spice/lecsa_ota.sp`` at run time,
       for OTA 3 on ib3 and OTA 1 on ib1, standing and with the input pair steered either way.
       ``powerup`` runs at ss_hot_low and ff_cold_high in ``make crossings``.
     - ``ota_step_settling`` at the three corners in CI and at the crossings in ``make
       crossings``; own rows ``booster_pm``, ``booster_pm_hot_low`` and
       ``booster_pm_cold_high`` (at least 60 degrees): 76.1 to 82.2 degrees standing and
       62.1 or more while slewing (ss_cold, OTA 1's NMOS-side booster); the planted fault
       ``tests/faults/booster_compensation_missing.patch`` reads -15.4 to -22.7 degrees; the
       crossings in ``doc/crossings.md``.
   * - V3
     - The out-of-reach claim for ``ota_gain_hot_low`` was for fixed cascode gate voltages;
       ideal 30 dB boosters reach 82.8 to 88.4 dB on ib3 at 125 C and 1.62 V.
     - major
     - Each output-side cascode (xmcp2, xmcn2) has a folded-cascode booster that holds its
       source at the replica's middle node: an NMOS pair pulling down through one long NMOS
       for the PMOS cascode, a PMOS pair in its own n-well for the NMOS cascode. The mirror
       side keeps its replica-biased gates. The PMOS replica's triode unit went from 8/2 to
       14.5/2, because the booster holds fold2 exactly at that node
       (``doc/failures/ota-booster-loop.md``).
     - ``ota_gain`` 103.0 to 105.3 dB at the three corners and ``ota_gain_hot_low`` 89.0 to
       95.7 dB (ff and ss), every main device saturated with 32.6 mV or more
       (``signoff sim signoff/lecsa.toml ota``, 2026-12-24); in the CI run on commit 30e97e5
       the two rows read 102.92 and 89.05 dB at least and are met at the three corners.
   * - W1
     - The light phases leave no window for boosters: OTA 3's non-dominant pole in phase 2 is
       1.7 to 2.0 times above its closed-loop bandwidth, and ideal boosters cut its margin to
       37 to 49 degrees.
     - blocking for boosting
     - The cascodes went from l=1 to l=0.4 at the same W/L (PMOS 75/0.4, NMOS 48/0.4), with the
       replica units at the same length, which shrinks their gate-source capacitance on the
       folding nodes. Unboosted, the light phases then read 70.6 degrees or more at the three
       corners and at -40 C and 1.98 V (from 61.7). Each booster is compensated by a gate
       capacitor at its output, with its crossover at 15 to 24 MHz on ib3, above OTA 3's
       phase-1 loop crossover (9.3 to 15.7 MHz).
     - ``stability`` at the three corners, each also at -40 C and 1.98 V: unboosted (booster
       outputs tied to the replica gates in a scratch copy) 70.6 degrees or more in phase 2 and
       every gap; boosted 67.5 degrees or more (ff, -40 C, 1.98 V) (``signoff sim
       signoff/lecsa.toml stability``, 2026-12-24); the crossings in ``doc/crossings.md``.
   * - W3
     - The PMOS cascode's booster must pull its output to about 0.15 V at ss, -40 C while
       slewing, below what a cascoded NMOS pull-down reaches.
     - major
     - The PMOS cascode's booster is folded and pulls its output down through one long NMOS
       (xmbpm2), the NMOS cascode's booster has its PMOS pair in its own n-well on its tail
       node. The NMOS-side booster's cascodes and mirror were resized for its offset when cold
       (``doc/failures/ota-booster-loop.md``).
     - ``ota`` prints ``booster_sat_margin_v`` (every booster device at vcm and vcm +- 0.35 V),
       ``booster_floor_margin_v`` (each booster output to its rail) and
       ``booster_floor_step_v`` (the same over the large steps): at least 23.4 mV, 0.250 V and
       0.218 V at the three corners and both ends of the range (``signoff sim
       signoff/lecsa.toml ota``, 2026-12-24), and 31.4 mV, 0.250 V and 0.218 V in the CI run
       on commit 30e97e5; the crossings in ``doc/crossings.md``.
   * - W5
     - Budgets are not restated for boosters, which would add about 60 to 90 uA and 50 to 90
       transistors to the whole filter.
     - minor
     - Each booster's current follows ib and its gm: the PMOS-side booster draws 0.61 to 0.67
       ib (two folding sources of 0.31 to 0.34 ib over a 0.28 to 0.31 ib tail), the NMOS-side
       one 0.54 to 0.59 ib, 1.2 ib an OTA and about 36 uA for the three OTAs at tt (operating
       points of one OTA on an ideal 15 uA reference at the corners and both range ends,
       2026-12-25). Each OTA has 20 more transistors.
     - ``response`` supply at tt, and the CI time on two cores, in the README's results: 490.9
       uA at tt (451.9 before the boosters, on commit 7adc741), against the specification's 800
       uA, with the project's 400 uA budget listed as ``supply_budget``; the whole CI 64.4
       minutes on two cores and 113.5 CPU minutes (CI run on commit 30e97e5, from 44.6 and
       79.1), 48.6 and 86.2 in the CI run on commit d1c38e7 with the same figures; one
       ``response`` at tt on an idle core 10.0 minutes (2026-12-25).
