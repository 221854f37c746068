Failing cases in the plan
=========================

This is our record of the cases in which the lonbar-cells architecture fails as first planned. Each row gives the failing case with its numbers, how serious it is, the fix or the reason there is none, and the bench, test or issue that covers it. A case counts as closed only when that bench or test runs in CI.

The first table carries the eight findings of *Design review of the architecture*. Their fixes are already part of the lonbar-cells architecture, and no requirement was eased for any of them. The second table holds four cases found on a second reading of the plan. The third table holds the one case of a third reading that the ratio arrays settle. Findings 13, 14, 16 and 17 of that reading belong to the channel study and to amux4, and are entered here when their benches run.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 3 34 8 31 24

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - With an inverter per delay stage, one stage (or any odd count) inverts the NOR feedback, and both phases latch low for good. The gap bench finds no edge, signoff voids the run, and the one_stage_delay fault crashes instead of failing the gap row.
     - blocking
     - A stage is a non-inverting pair and delay_stages counts pairs. A count below 1 is refused. A missing or overlapping edge prints a gap of 0 or less instead of a failed measure.
     - open, nonoverlap (not filed yet) for the gap bench at 1 to 4 stages and the refusal test. The one_stage_delay fault is open, amux4 assembly (not filed yet).
   * - 2
     - With EN low, 1 pF floating on OUT and IN k at 0.1 V, a single open 10/20 um lv tgate leaks 47 to 50 nA at ff_hot. Its subthreshold conductance is then comparable to the 6.3 uS of 1 pF at 1 MHz, and isolation came out at 22.6 dB (ff_hot) to 39.5 dB (ss_hot) before layout, and 18.4 dB for 40/80 um, against a 40 dB limit.
     - blocking
     - Each channel is two series tgates whose middle node is clamped to VSS while open, which gave 67 to 72 dB at ff_hot before layout. Ron is budgeted for both tgates in series.
     - open, issue #4
   * - 3
     - With C1 = 55 fF on an OUT that carries 0.3 to 0.5 pF of junctions and dummies, V1 - V2 collapses within a few cycles while the -9.5 mV injection offset stays. The per-cycle ratio over cycles 3 to 10 ran from 1.81 to -187 against 1.68. At the hot corners 30 to 50 nA of leakage is 5 MOhm in parallel with the 22 MOhm under test.
     - blocking
     - The unit is enlarged so that C1 is at least five times the other capacitance of OUT. V1 steps between 0.1 and 1.0 V to keep V1 - V2 above 0.3 V. R = T/(C2 (1 - r)) comes from a fit of V2[n] = Vend - A r^n, with the offset printed apart. Leakage is budgeted, and the hot corners are expected to need the out-of-reach procedure.
     - The unit is 48 um, so C1 is 3.46 pF at typ (cap_ratio notes). The bench and a worked calculation of R from the fitted r are open, switched-capacitor bench (not filed yet).
   * - 4
     - Behind the pad's 350 Ohm rppd, a 10/20 um tgate with half-size dummies gave -4.5 mV at 0.1 V at typ (-5.2 mV at ff_cold) with 100 ps edges and -2.6 to -4.0 mV with 0.5 to 2 ns edges. The budget assumed an ideal source. Slower edges also cost gap, because the gap is taken at 10 % points.
     - blocking
     - Injection is budgeted with the real drivers and the rppd at every corner. Edge rate, output-side tgate size and rppd are chosen together, and the delay chain is sized for the gap plus 0.8 of the edge time.
     - open, issue #4
   * - 5
     - The lock asks for 2 x 11 x 40 = 880 yield runs, about 1,075 simulations in all. A 2.5 us transient of 180 pre-layout devices took 28 core-seconds, so the planned gap and Ron benches would run for hours and CI would time out.
     - blocking
     - Ron is found by DC sweeps with the latch and phase states set by .ic on labelled nets, and the gap with a short clock over one period per channel. Both must stay within 2.7 core-seconds a run on the extracted amux4.
     - CI prints the wall time of each step (``.ci/run``). The Monte Carlo timing on the extracted amux4 is open, amux4 assembly (not filed yet).
   * - 6
     - With SEL fixed, three of the four gate pairs never switch, so their measures fail and every run is void.
     - major
     - One settling period, then one period per channel with SEL loaded in the phase 2 before it. Each pair is measured in its own period.
     - open, amux4 assembly (not filed yet)
   * - 7
     - About 60 nA of off-channel leakage for 50 ns on 1 pF moves OUT by 3 mV before the injection bench reads it.
     - major
     - The step is read 5 ns after the closing gates reach their off levels, with the other inputs at 0.55 V.
     - open, amux4 assembly (not filed yet)
   * - 8
     - ``lonbar spec --corners ss`` stops with "there is no corner ss", because the configuration only has ss_cold and ss_hot.
     - minor
     - A process name expands to its corners, and an unknown name is refused.
     - open, command line (not filed yet)

.. list-table:: Cases from the second reading of the plan
   :header-rows: 1
   :widths: 3 36 7 28 14 12

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - 1
     - No run uses VDD above 1.08 V, although the supply port allows 1.08 V to 1.32 V. At ff_cold and 1.32 V the delay chain is about a fifth faster, so a 0.30 ns gap falls to 0.24 ns (0.25 ns if the chain is 1.2 times as fast). At a 0.1 V input with Vt near 0.4 V the nmos channel charge follows VDD - Vin - Vt, which rises from 0.58 V to 0.82 V (41 %), so a 1.5 mV injection residue becomes 2.1 mV, above the 2 mV limit. The arithmetic is right and the case holds, because every corner is locked at 1.08 V.
     - major
     - The corners stay at 1.08 V and no limit changes. Gap, injection, isolation and leakage get project goals (or own benches) at 1.32 V, at least at ff_cold and ff_hot, with the same limits. The delay chain and the dummies are sized at both supply ends.
     - tgate alone in ``tgate_inj`` at commit a272394 (tgate notes, section Injection): the step at 0.1 V grows from -4.04 mV to -5.17 mV at typ and from -4.92 mV to -5.74 mV at ff_cold between 1.08 V and 1.32 V. Gap, isolation and leakage are open, amux4 assembly (not filed yet).
     - not built yet, listed as lonbar:miss:vdd_above_corner
   * - 2
     - EN low cannot both open every switch at once and wait for phase 2. With CLK stopped in phase 1 and channel 0 closed, as in the Ron bench, a reset from the latched EN never arrives because phase 2 never comes, and IN0 stays on OUT. The same can happen at power-up before CLK runs. A reset from the raw EN cuts phase 1 short, which the plan's text forbids. The case holds, because the plan both latches EN in phase 2 and holds the phases while CLK is stopped.
     - major
     - Raw EN low sets the divider to its phase 2 state at once, so the NOR generator (*Integrated Filters (lecture notes)*, section Generating the clock signals) ends phase 1 with its normal gap, and the latch then takes EN low. Only EN rising waits for phase 2. The bench takes EN low with CLK stopped.
     - open, nonoverlap (not filed yet)
     - not built yet, listed as lonbar:miss:en_low_in_phase1
   * - 3
     - The budget asks for C1 of at least five times the 0.3 to 0.5 pF on OUT, which is 1.5 to 2.5 pF. Units of 20 and 26 um give 0.60 and 1.02 pF at 1.5 fF/um2 and 0.04 fF/um, only 1.2 to 3.4 times (about twice when the ends are paired). With C1 = 0.8 pF, C2 = 3.6 pF and 0.4 pF of parasitics on OUT at T = 1 us, T(1/C1 + 1/C2) is 1.53 MOhm while the circuit gives T(1/(1.2 pF) + 1/(3.6 pF)) = 1.11 MOhm, 27 % low. Because the bench takes C1 and C2 as the whole measured capacitance of OUT and N2, the reference moves with the parasitics and the printed error stays near zero. The numbers are right and the case holds.
     - blocking
     - The reference is T(1/C1 + 1/C2) with C1 and C2 extracted from a second cap_ratio45 alone (*Integrated Filters (lecture notes)*, section Realising R). C2, the 4.5 side, faces OUT and C1 faces N2, which only S2 touches, so OUT's capacitance is divided by C2 and weighted by C1/(C1 + C2). The unit is 48 um (finding 15 below).
     - cap_ratio45 drawn at 48 um, ``signoff run signoff/amux4.toml`` at commit 67e658c (cap_ratio notes). The sc_resistor row and its bench are open, switched-capacitor bench (not filed yet).
     - unit and orientation fixed. The rest is carried by the pending sc_resistor row.
   * - 4
     - PH1, PH1B, PH2 and PH2B have no stated maximum load. The gap bench loads only PH2 and PH2B with one tgate and never measures PH1 against PH2. With four such tgates per phase the edges grow from 100 ps to about 400 ps, and 0.8 of the extra 300 ps takes 0.24 ns off a 0.30 ns gap, leaving 0.06 ns. The arithmetic is right, assuming the edge time scales with the load, and the case holds.
     - major
     - Every phase output has a stated maximum load, set for a usual switched-capacitor stage. The gap bench puts it on all four outputs, and the smallest gap includes PH1 and PH1B against PH2 and PH2B.
     - open, nonoverlap (not filed yet)
     - not built yet, listed as lonbar:miss:phase_output_load

Only case 1 was simulated, and only on the tgate. Each case stays on the pending list until its part is built and the case runs as a bench or a row.

.. list-table:: Cases from the third reading of the plan that the ratio arrays settle
   :header-rows: 1
   :widths: 3 36 7 28 14 12

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - 15
     - The parasitic budget of the switched-capacitor row used typical capacitors and too small a load on OUT. At cap bcs (0.9 times) a 36 um unit gives 0.92 % + 0.47 % with 0.4 pF on OUT, and the four open output-side tgates with their dummies alone measure 435 fF to 649 fF, which gives about 1.9 % at ff_cold against the 2 % limit.
     - major
     - The unit is 48 um, so C1 is 3.46 pF and C2 15.6 pF at typ. At bcs with 0.65 pF on OUT and 10 fF on N2 the parasitic error is 0.84 % + 0.26 %. The unit (2304 um2) and the rectangle (113.57 by 30.43 um, 3456 um2) stay inside MIM.g (5625 um2).
     - ``test_sc_unit_budget`` in ``tests/test_review_cases.py`` for the arithmetic, cap_ratio45 in ``signoff run signoff/amux4.toml`` at commit 67e658c for the drawn unit
     - unit fixed. The error itself waits for the sc_resistor row.

Tgate
-----

The tgate is drawn at wn 20 um, wp 40 um, l 0.35 um with 5 um fingers and half-size dummies. ``signoff run signoff/amux4.toml`` at commit c44a3d6 passed drc, lvs, pex and lef for it. Its extracted Ron at ss_cold is 687.6 Ohm, 13 % above the 607 Ohm of the plan, which shrinks the T channel's Ron margin from 0.36 kOhm to about 0.17 kOhm (tgate notes, section On-resistance). The switch and channel study (issue #4) takes that figure.
