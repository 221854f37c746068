Failing cases in the plan
=========================

This is our record of the cases in which the lonbar-cells architecture fails as first planned. Each row gives the failing case with its numbers, how serious it is, the fix or the reason there is none, and the bench, test or issue that covers it. A case counts as closed only when that bench or test runs in CI.

The first table carries the eight findings of *Design review of the architecture*. Their fixes are already part of the lonbar-cells architecture, and no requirement was eased for any of them. The second table holds four cases found on a second reading of the plan. The third table holds the cases of a third reading that the ratio arrays and the switch study settle. The fourth table holds the cases found against the T channel as the switch study proposed it, before it was signed off. The next two tables hold the fourth reading of the plan and the cases found against the repaired phase generator, and the last one the fifth reading, made once amux4 was assembled and its benches were timed on the extracted block.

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
     - The phase_gap row (bench phasegap) at every corner and both supplies, the refusal tests in ``tests/test_nonoverlap.py``, the chain sweep at 1 and 4 stages (nonoverlap notes, section Delay chain) and the one_stage_delay fault, which ``signoff run signoff/amux4.toml`` at commit 677c0ec caught through spec:phase_gap with a measured 0.153 ns at ff_cold and 1.32 V.
   * - 2
     - With EN low, 1 pF floating on OUT and IN k at 0.1 V, a single open 10/20 um lv tgate leaks 47 to 50 nA at ff_hot. Its subthreshold conductance is then comparable to the 6.3 uS of 1 pF at 1 MHz, and isolation came out at 22.6 dB (ff_hot) to 39.5 dB (ss_hot) before layout, and 18.4 dB for 40/80 um, against a 40 dB limit.
     - blocking
     - Each channel is two series tgates whose middle node is clamped while open, to VCM since finding 13. Ron is budgeted for both tgates in series.
     - Switch study notes, section Isolation: 159.8 dB before layout and 101.6 dB extracted at ff_hot for tchannel, against 19.7 dB for a single 20/40 um tgate (``make study`` and ``tchannel_iso`` at commits dc089a6 and 869d826). The isolation row on the extracted amux4 gives at least 71.8 dB at every corner and both supplies (amux4 notes, section Isolation and leakage, commit 653cfa7).
   * - 3
     - With C1 = 55 fF on an OUT that carries 0.3 to 0.5 pF of junctions and dummies, V1 - V2 collapses within a few cycles while the -9.5 mV injection offset stays. The per-cycle ratio over cycles 3 to 10 ran from 1.81 to -187 against 1.68. At the hot corners 30 to 50 nA of leakage is 5 MOhm in parallel with the 22 MOhm under test.
     - blocking
     - The unit is enlarged so that C1 is at least five times the other capacitance of OUT. V1 steps between 0.1 and 1.0 V to keep V1 - V2 above 0.3 V. R = T/(C2 (1 - r)) comes from a fit of V2[n] = Vend - A r^n, with the offset printed apart. Leakage is budgeted, and the hot corners are expected to need the out-of-reach procedure.
     - The unit is 48 um, so C1 is 3.46 pF at typ (cap_ratio notes). The bench and a worked calculation of R from the fitted r are open, switched-capacitor bench (not filed yet).
   * - 4
     - Behind the pad's 350 Ohm rppd, a 10/20 um tgate with half-size dummies gave -4.5 mV at 0.1 V at typ (-5.2 mV at ff_cold) with 100 ps edges and -2.6 to -4.0 mV with 0.5 to 2 ns edges. The budget assumed an ideal source. Slower edges also cost gap, because the gap is taken at 10 % points.
     - blocking
     - Injection is budgeted with the real drivers and the rppd at every corner. Edge rate, output-side tgate size and rppd are chosen together, and the delay chain is sized for the gap plus 0.8 of the edge time.
     - Switch study notes, section Injection: the step with the cell's own drivers and the rppd at 11 corners and both supplies, before layout and extracted, and the table of edge time, order and spacing, output-side size and rppd. The injection row on the extracted amux4 holds at every corner and both supplies, at most +1.327 mV at ff_hot and 1.32 V (CI run at commit 6e41f32, amux4 notes, section Injection).
   * - 5
     - The lock asks for 2 x 11 x 40 = 880 yield runs, about 1,075 simulations in all. A 2.5 us transient of 180 pre-layout devices took 28 core-seconds, so the planned gap and Ron benches would run for hours and CI would time out.
     - blocking
     - Ron is found by DC sweeps with the latch and phase states set by .ic on labelled nets, and the gap with a short clock over one period per channel. Both must stay within 2.7 core-seconds a run on the extracted amux4.
     - CI prints the wall time of each step (``.ci/run``). The Monte Carlo timing on the extracted amux4 is open, amux4 assembly (not filed yet).
   * - 6
     - With SEL fixed, three of the four gate pairs never switch, so their measures fail and every run is void.
     - major
     - One settling period, then one period per channel with SEL loaded in the phase 2 before it. Each pair is measured in its own period.
     - The gap bench on the extracted amux4, which steps SEL in every phase 1 so that each channel closes and opens once, and prints every gate pair's figures in one line, at every corner and both supplies in CI (CI runs at commits 6e41f32 and ddcf7d5, amux4 notes, section Gap)
   * - 7
     - About 60 nA of off-channel leakage for 50 ns on 1 pF moves OUT by 3 mV before the injection bench reads it.
     - major
     - The step is read 5 ns after the closing gates reach their off levels, with the other inputs at 0.55 V.
     - The inj bench on the extracted amux4 reads the step that way from an operating point with the channel closed, at every corner and both supplies in CI (CI runs at commits 6e41f32 and ddcf7d5, amux4 notes, section Injection)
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
     - tgate alone in ``tgate_inj`` at commit a272394 (tgate notes, section Injection): the step at 0.1 V grows from -4.04 mV to -5.17 mV at typ and from -4.92 mV to -5.74 mV at ff_cold between 1.08 V and 1.32 V. The locked gap, injection, isolation and off_leakage rows now all run at 1.08 V and 1.32 V, and ``test_high_supply_runs`` checks that they do. Their benches wait for amux4.
     - rows locked at both supplies, benches not built yet
   * - 2
     - EN low cannot both open every switch at once and wait for phase 2. With CLK stopped in phase 1 and channel 0 closed, as in the Ron bench, a reset from the latched EN never arrives because phase 2 never comes, and IN0 stays on OUT. The same can happen at power-up before CLK runs. A reset from the raw EN cuts phase 1 short, which the plan's text forbids. The case holds, because the plan both latches EN in phase 2 and holds the phases while CLK is stopped.
     - major
     - Raw EN low sets the divider to its phase 2 state at once, so the NOR generator (*Integrated Filters (lecture notes)*, section Generating the clock signals) ends phase 1 with its normal gap, and the latch then takes EN low. Only EN rising waits for phase 2. The bench takes EN low with CLK stopped.
     - The en_stop testbench takes EN low with CLK stopped in phase 1, 0.2 ns into phase 1 and at power-up, on the extracted nonoverlap at every corner and both supplies at commit 677c0ec (nonoverlap notes, section EN sequence). ``test_en_low_with_clock_stopped`` runs it on the schematic at typ in CI. The select latch's side waits for amux4.
     - holds in nonoverlap at every corner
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
     - The phase_gap row puts 0.25 pF on each of the four outputs and measures PH1 and PH1B against PH2 and PH2B. It is met at every corner and both supplies, smallest 0.446 ns at ff_cold and 1.32 V, at commit 677c0ec (nonoverlap notes). The gap row of amux4 holds at least 0.455 ns at every switch gate (CI run at commit ddcf7d5, amux4 notes, section Gap).
     - met at the phase outputs

Case 1 was simulated on the tgate, and cases 2 and 4 on nonoverlap once it was drawn. Each case stays on the pending list until its part is built and the case runs as a bench or a row.

.. list-table:: Cases from the third reading of the plan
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
   * - 13
     - With the middle node clamped to VSS, the output-side nmos of each open channel sits at Vgs = 0 with up to 1 V across it. Four open channels drain about 4 uA from OUT at ff_hot and 1.0 V, 19.8 mV of droop in the 5 ns before the injection read.
     - blocking
     - The shunt clamps to VCM, a mid-supply reference. With the drawn channel the leakage from OUT into an open channel at ff_hot is 199.6 to 540.7 nA with a VSS clamp and -32.1 to 4.42 nA with the VCM clamp.
     - Switch study notes, section Leakage and the clamp (``make study`` at commit dc089a6, ``tchannel_leak`` at commit 869d826)
     - settled for the channel. VCM itself comes with amux4.
   * - 14
     - The switched-capacitor fit puts leakage that rises with voltage into r. With four open 20/40 um tgates into a VSS clamp a toy transient read R 6.45 % high at ff_hot.
     - blocking
     - The VCM clamp cuts the leakage from OUT into an open channel at ff_hot from 199.6 to 540.7 nA (VSS clamp) to -32.1 to 4.42 nA, and its rise from 0.1 V to 1.0 V from 341 nA to 36.5 nA. The budget carries the remaining slope and S2's leakage as terms in r.
     - Switch study notes, section Leakage and the clamp; the sc_resistor row at the hot corners
     - open until the sc_resistor bench runs
   * - 16
     - A 30/12 um split scales to 1.63 kOhm and with 0.38 kOhm of rppd and 0.05 kOhm of wiring to 2.06 kOhm, so an output side small enough for injection does not fit the Ron budget.
     - major
     - The output side was fixed first (12/24 um), then the input side and the rppd were sized for Ron: 60/120 um and w = 2 um (192 Ohm at ss_cold). The extracted channel gives 1662 Ohm at ss_cold against the 1.8 kOhm budget.
     - Switch study notes, section On-resistance and the rppd (``make study`` and ``tchannel_ron`` at commit dc089a6)
     - settled for the channel. amux4_ron gives 1634 Ohm at ss_cold on the extracted amux4 (coupling capacitance only, amux4 notes, section On-resistance); the ron and ron_yield rows wait for a bench that fits CI (lonbar:miss:ci_budget).
   * - 17
     - The CI budget left out the switched-capacitor bench and had no timing of extracted runs.
     - minor
     - First timing on the extracted channel: a DC Ron sweep takes 2.3 core-seconds, and a 14 ns transient with four extracted channels about 80 core-seconds (switch study notes, section Run time).
     - Switch study notes, section Run time, and the bench cost table of the amux4 notes from the CI run at commit ddcf7d5
     - settled; the ron bench's cost stays open under lonbar:miss:ci_budget

Tgate
-----

The first tgate was drawn at wn 20 um, wp 40 um, l 0.35 um with 5 um fingers, and its extracted Ron at ss_cold of 687.6 Ohm (commit c44a3d6) was 13 % above the 607 Ohm of the plan. The switch study took that figure, and the tgate's defaults are now the output side of the channel, 12/24 um with 4 um fingers (tgate notes).

T channel
---------

Before the channel was signed off, its proposal (the sizes in the switch study notes, with the study's pre-layout results) was given, with the requirements and the plan, to one reviewer who had no part in it. The reviewer ran about 220 short pre-layout ngspice runs on the kit's models and estimated the rest; the table marks which is which. Case T12 was found on the extracted cell afterwards. No requirement was eased.

.. list-table:: Cases against the T channel
   :header-rows: 1
   :widths: 4 36 7 29 14 10

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - T1
     - The channel's drivers take 0.035 ns (ff_cold, 1.32 V) to 0.164 ns (ss_hot, 1.08 V) out of the phase gap at S falling, so 0.3 ns at the cell's pins leaves 0.136 ns to 0.265 ns at the switch gates (simulated, 11 corners, both supplies). At S rising the gap grows by 0.02 to 0.057 ns.
     - blocking
     - The phase generator must give 0.3 ns plus the channel's share at each corner and supply, about 0.47 ns at ss_hot and 1.08 V before layout, with margin for extraction. Matching the shunt path's delay to the input side's moves the loss to the other edge, so it is not a fix by itself.
     - ``test_phase_gap_reaches_the_switch_gates`` (xfail, the channel alone at 0.3 ns), the amux4 gap row at every corner and both supplies, at least 0.455 ns at every switch gate (CI run at commit 6e41f32, amux4 notes, section Gap)
     - settled on the block
   * - T2
     - S and SB enter separate chains, so their skew reaches GO and GOB. 30 ps moves the step at 1.32 V and 0.1 V input to +3.8 mV and -2.4 mV, and 60 ps to -5.2 mV, about 0.1 mV per ps (simulated, five corners).
     - blocking
     - Not mended in the cell. Small cross-coupled inverters between the chains brought +3.8 mV only to +3.1 mV. The decode of amux4 must deliver S and SB within about -5 ps to +25 ps of each other at the cell's pins, or the cell must make its own complement from one input.
     - ``test_injection_through_the_select_pairs``, decode_inj on the extracted cells (amux4 notes, section Decode injection) and the amux4 injection row, which holds with the select cell's skew of -5.0 ps to +19.8 ps (CI run at commit 6e41f32, amux4 notes, section Injection)
     - settled on the block
   * - T3
     - The output side is off only 63 to 68 ps before the input side starts to open at 1.32 V (simulated). The split runs give 1.4 mV at 0.05 ns and 5.5 mV at no lead, so layout RC or skew could eat the margin.
     - major
     - A slower delay stage lengthened the lead but made the step worse (-4.0 mV to -7.4 mV at ff_cold), so the stage stays. The extracted cell holds the step (switch study notes, section Injection).
     - ``tchannel_inj`` on the extracted cell at 11 corners and both supplies
     - settled on the extracted cell
   * - T4
     - VCM has no drive requirement. Each opening takes up to 320 fC, and an open channel draws up to 142 nA from VCM at ff_hot and 1.32 V (simulated). Through 500 kOhm of divider VCM would fall to about 0.1 V and bring back the leakage of a VSS clamp (estimated).
     - major
     - vcm_ref gets a requirement of at most about 100 kOhm and at least 20 pF.
     - amux4 benches with the drawn vcm_ref
     - open, amux4
   * - T5
     - The 177 Ohm rppd lets about 24 mA into the pad's secondary in a 2 kV HBM event against 6.8 mA behind the kit's 587 Ohm (estimated; the kit has no snapback model). A larger rppd does not fit the Ron budget (1824 Ohm with w = 1 um).
     - major
     - The apad's secondary is sized for that current (a wider grounded-gate nmos or a diode pair, each in its own ring).
     - apad notes and its ESD bench
     - open, apad
   * - T6
     - An open channel leaks up to 155 nA at its input and 42 nA at OUT at ff_hot and 1.32 V (simulated), against the 1 nA stretch row.
     - minor
     - None in this topology; the off gate cannot go below VSS. The stretch row stays unmet with its figure, and the datasheet states the input leakage.
     - off_leakage stretch row, measured on the extracted amux4: 168.5 nA at ff_hot and 1.32 V with all four channels on OUT (amux4 notes, section Isolation and leakage)
     - unmet, stretch
   * - T7
     - At VDD 1.0 V the channel has 2846 Ohm at ss_cold (simulated), so the ron_yield_1v0 stretch row is 0.
     - minor
     - None without about twice the width of both tgates.
     - ron_yield_1v0 stretch row
     - unmet, stretch
   * - T8
     - The channel side of the pad is 92 fF to 103 fF (simulated), about 250 fF to 263 fF with the pad and its diodes (estimated), against the 200 fF stretch row.
     - minor
     - Recorded as unmet rather than trading ESD margin for it.
     - pad_capacitance stretch row
     - open, apad
   * - T9
     - S and H both high push 0.3 mA to 1.08 mA from the source into VCM (simulated), which a real vcm_ref would take microseconds to recover from.
     - minor
     - The decode holds every S low and every H high until VDD and EN are valid.
     - ``tests/test_select.py`` (every latch state with EN low, every input state in the phase order), and decode_en on the extracted select cell and nonoverlap at every corner and both supplies (amux4 notes, section EN and power-up)
     - settled on the extracted cells
   * - T10
     - S and H both low leave MID floating; at ff_hot it drifts towards IN and isolation falls to the single-switch level.
     - minor
     - The decode closes the shunt in every state except phase 1 of the selected channel and the gaps on either side of it, which last a gap each.
     - ``tests/test_select.py``, with the gate list evaluated in every input state
     - settled
   * - T11
     - One channel opening draws 10 mA to 15 mA from its rails at 1.32 V; through 2 Ohm of rail the step rises from 0.34 mV to 0.59 mV (simulated).
     - minor
     - Keep the grid resistance from the channel to the supply pads below about 1 Ohm; the amux4 benches carry extracted rails.
     - the grid below 1 Ohm by hand sum and by the rails study (amux4 notes, section Supply resistance), and inj on the resistance extraction of the block at ff_cold and fs_hot, 1.32 V, at most 0.998 mV (section Wire resistance on the block); the injection row itself runs with an ideal supply at the VDD and VSS pins
     - settled on the block's grid; the supply outside the pins is not modelled
   * - T12
     - On the first extracted layout, MID and OUT were 7.81 fF apart through the output-side tgate's metal. The shunt's swing of MID from the input to VCM then gave +3.02 mV at typ and 1.08 V and +3.95 mV at tt_hot and 1.32 V.
     - blocking
     - The tgate's switch columns are contacted at opposite ends, its buses keep to the diffusion edges and end over their own columns, and the MID track runs above the row: 1.02 fF.
     - ``tchannel_inj`` on the extracted cell at commit dc089a6, ``study/coupling.py``
     - settled on the extracted cell

Phase generator
---------------

The fourth reading of the plan (*Design review of the architecture*, fourth round) found four more cases, and finding 19 was found again on the extracted nonoverlap. Before its repair was signed off, the repair's first form was given, with the requirements, the plan and its pre-layout figures, to one reviewer who had no part in it. That form had each delay pair as a NOR2 of the stage before and the latch output, followed by an inverter at l = 0.3 um. The reviewer ran short pre-layout ngspice runs on the kit's models and bisected EN falls to below a picosecond. Cases P1 to P5 are its findings, and P6 was found on the extracted cell afterwards. No requirement was eased.

.. list-table:: Cases from the fourth reading of the plan
   :header-rows: 1
   :widths: 3 36 7 28 14 12

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - 18
     - The injection row closes 4 channels at 3 levels at 11 corners and 2 supplies (264 closings). At 80 core-seconds for a 14 ns transient of four extracted channels that is about 21,000 core-seconds, and the yield rows and a fault that runs the row again bring the amux4 benches to at least 89,000 core-seconds against 28,800.
     - blocking
     - Each amux4 bench is costed from its counts and a timed run on a stand-in before the block is assembled, and gets a ceiling per run. Only structural cuts are allowed.
     - The bench cost table of the amux4 notes (section Bench cost), now from the run logs of the CI run at commit ddcf7d5 on the extracted block: gap 45 to 56, inj 111 to 158, iso 23 to 44 and leak 15 to 19 core-seconds a run fit their ceilings of 60, 180, 60 and 30, and ron (45 to 78 against 40) does not. The next CI run read inj up to 189, and inj now runs at trtol=2, 120 to 147 core-seconds in the CI run at commit 875ae10, which took 31 minutes (amux4 notes, section Injection). That CI run took 31 minutes. The remainder, with the yield benches not written yet, stands as ``lonbar:miss:ci_budget``.
     - open, the ron ceiling and the yield rows
   * - 19
     - EN falling early in phase 1 lets the phases overlap. On the extracted nonoverlap at typ and 1.08 V, EN falling from 0.1 ns before to 0.8 ns after PH1 passes 10 % of VDD let PH2 start 0.14 ns before phase 1 was off, and PH2 pulsed a second time, because d1 was still low when EN set the divider.
     - major
     - Each feedback delay rises fast and falls slowly (a pulse stretcher). Every delay pair is set by its own phase's latch output, so a phase of any length holds the other off for a whole chain delay (nonoverlap notes, section EN falling early in phase 1).
     - The phase_gap row with four EN falls from 0 to one chain delay after PH1 rises, at every corner and both supplies (smallest after an EN fall 0.449 ns at ff_cold and 1.32 V at commit 677c0ec); the gap row on the extracted amux4 with an EN fall 0.13 ns before PH1 passes 10 %, at every corner and both supplies (at least 0.453 ns after phase 1 is off at ff_cold and 1.32 V, CI run at commit 6e41f32); en_stop with EN falling 0.2 ns after PH1 rises and a pulse count; ``test_early_en_fall_on_the_schematic`` and ``test_early_en_fall_fails_the_landed_generator``; the plain_delay_chain fault
     - settled on the extracted cell
   * - 20
     - At 0.083 mV/ps, SB 5 ps early gives 1.36 + 0.42 = 1.78 mV, above the 1.5 mV injection budget, and an inverter against a tgate drifts by -18.3 ps to +11.6 ps over the corners.
     - major
     - The step is tabulated against skew at every corner, both supplies and all levels, and the skew is closed on the extracted amux4.
     - The skew table of skew_sweep at every corner and both supplies, and decode_inj on the extracted tchannel, select cell and nonoverlap at every corner and both supplies (amux4 notes, sections Skew window and Decode injection). The select cell makes each pair from one node with a cross-coupled pair across the outputs, which leaves SB a few ps late, the cheap side of the window. The injection row on the extracted amux4 with its top-level routes holds at every corner and both supplies, at most +1.327 mV (CI run at commit 6e41f32).
     - settled on the extracted cells and on the extracted amux4
   * - 21
     - The pad-capacitance budget predates the 60/120 um input side, which adds 90 fF to 105 fF, so the pad comes to 247 fF to 265 fF against 200 fF.
     - minor
     - The budget line is updated, and the stretch row is printed unmet with its figure unless the diodes come down to about 50 fF.
     - pad_capacitance stretch row, measured by padcap at every corner on the extracted apad and tchannel: 269 fF to 283 fF, worst at ss_hot and 1.0 V (apad notes)
     - measured, unmet (stretch)

.. list-table:: Cases against the repaired phase generator
   :header-rows: 1
   :widths: 4 36 7 29 14 10

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - P1
     - An EN fall that leaves PH1 just above 10 % of VDD (a runt phase 1) leaves the chain half set, and every stage lets go at once when p1 falls, so phase 2 starts with no chain delay. Smallest gap, with PH1's peak and d1's peak: typ 1.32 V 0.218 ns (10.2 %, 43 %), ff_hot 1.32 V 0.142 ns (10.6 %, 31 %), ff_cold 1.32 V 0.166 ns (10.2 %, 43 %), ff_hot 1.08 V 0.200 ns (11.1 %, 34 %), simulated. The window is 2 ps to 3 ps of EN timing wide, so a sweep in 0.1 ns steps passes over it.
     - blocking
     - The pair's inverter has its pmos at l = 0.13 um and its nmos at l = 0.5 um, so every stage is set before PH1 can reach 10 %, and the NOR takes the latch output next to its output. On the extracted cell the gap after the runt is above the gap before it at all 22 cases.
     - the runt bench on the extracted cell at every corner and both supplies (smallest 0.490 ns at ff_cold and 1.32 V at commit 677c0ec, above the normal gap at every case), ``test_runt_phase1_on_the_schematic`` at the three corners above and ``test_runt_phase1_fails_the_landed_generator``
     - settled on the extracted cell
   * - P2
     - The claim that every stage is set before PH1 reaches 10 % did not hold even in normal running: at typ and 1.08 V d1 passed half VDD 18 ps after PH1 passed 10 %, because p1 rose in 322 ps (simulated).
     - major
     - As P1. Before layout d1 now passes half VDD 9 ps (ff_hot, 1.32 V) to 28 ps (ss_hot, 1.08 V) before PH1 passes 10 %. The margin is not a printed figure of a bench, because the runt search measures its effect directly.
     - the runt bench
     - settled before layout
   * - P3
     - p1 and p2 drive four more NOR inputs each. At typ and 1.08 V p1 rose in 322 ps instead of 138 ps, CLK to PH1 took 1.670 ns instead of 1.643 ns, PH1 rose in 106 ps instead of 98 ps and the gap was 0.792 ns instead of 0.826 ns (simulated).
     - minor
     - None. The gap row holds, and the slow p1 edge no longer decides the set (P1). In the final form the gap at typ and 1.08 V is 0.825 ns before layout, as in the first generator.
     - the phase_gap row, nonoverlap_power
     - accepted
   * - P4
     - With EN low and a 1 ns supply ramp to 1.32 V at typ, the latch sits near mid-rail until VDD is about 1 V, PH1B and PH2B are both below 90 % from 0.23 ns to 0.91 ns, and PH1 reaches 0.113 V. With a 1 us ramp both are low only while VDD is 0.31 V to 0.43 V. Both ramps end in phase 2 (simulated, first form).
     - minor
     - None in this cell. No switch threshold is reached while VDD is below the logic's working range, and the requirement is read for VDD in range. The en_stop bench keeps its 40 ns ramp.
     - en_stop power-up step (40 ns ramp)
     - accepted, not run on the final form
   * - P5
     - Two of the reviewer's runs stopped with "timestep too small" where an EN edge fell on a CLK edge.
     - minor
     - The benches keep EN edges off CLK edges. The phasegap bench caps the EN delay at 2.6 ns and the gap that spaces the EN falls at 1.3 ns, so the last EN fall ends before CLK falls 4 ns after its edge, and EN rises 2.1 ns after that. signoff voids a run on any ngspice error, so a stopped run fails the row.
     - the phasegap and runt benches
     - settled
   * - P6
     - With the NOR's inputs the other way round (the stage before next to the output), PH1 rose to 109.8 mV (10.2 % of VDD) during the 40 ns supply ramp at sf_hot and 1.08 V on the extracted cell (a study run of the uncommitted form), above en_stop's 10 %. The first drawn generator reached 98.7 mV there.
     - minor
     - The latch output goes on the input next to the NOR's output: 102.2 mV (9.5 %) on the extracted cell at commit 677c0ec.
     - en_stop power-up step on the extracted cell (study)
     - settled on the extracted cell

Fifth reading
-------------

The fifth reading of the plan (*Design review of the architecture*, fifth round) came after amux4 was assembled and extracted (1,608 MOS instances, 3.3 s to load and 0.12 s a DC point at typ on one core). It recomputed the CI budget from those costs and from the way signoff's faults check spends its time. No requirement was eased.

.. list-table:: Cases from the fifth reading of the plan
   :header-rows: 1
   :widths: 3 36 7 28 16 10

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - 22
     - signoff's faults check runs last, gives each fault one core with five or more faults on 8 cores, and runs the failing row at each of its points in turn. At d5f03dd one_stage_delay's 22 phase_gap points took 637 s. deleted_dummies on the block's injection row at its 180 s ceiling would take 66 minutes, past CI's hour.
     - blocking
     - The lock adds two binding rows on one extracted tchannel behind its pad's rppd. halved_switch_nmos fails channel_ron (11 corners) and deleted_dummies fails channel_injection (11 corners at 1.32 V), whose runs cost 2.2 to 3.9 and 8.6 to 9.7 core-seconds. Each fault was also run once against the block's row.
     - The channel_ron and channel_injection rows and both faults in every CI run (amux4 notes, section Channel rows); block figures 2335.4 Ohm on ron, up to 25.1 mV on decode_inj and 29.5 mV on the block's injection row (amux4 notes, section Faults on the block rows).
     - settled
   * - 23
     - The yield rows on the whole block do not fit CI: a Ron sample costs at least 22.9 s and a gap sample about 46 s, about 30,400 core-seconds for 440 of each against 28,800 for the whole CI.
     - blocking
     - ron_yield moves to the four extracted channels behind their rppd (ron_mc), which is exact for DC Ron. gap_yield stays on the block and is measured outside CI until a whole CI run holds it.
     - The yield issue (ron_mc, gap_mc and ``lonbar mc``); ``lonbar:miss:ci_budget`` until then.
     - open
   * - 24
     - No row sees the supply grid. amux4 carries no wire resistance, and 10 Ohm to a channel's rails moves them by 100 to 156 mV at a gate edge, against the 108 mV level at which the gap bench calls a gate off.
     - major
     - The grid is brought below 1 Ohm by hand sum and by the rails study, and the gap and injection benches run once outside CI on the project's own resistance extraction.
     - The rails study (amux4 notes, section Supply resistance), and gap and inj on the project's resistance extraction at ff_cold and fs_hot, 1.32 V (``study/amux4_rc.py`` at commit 6e41f32, amux4 notes, section Wire resistance on the block): at least 0.527 ns and at most 0.998 mV, with wire resistance taking 2 ps to 18 ps off the gaps. That extraction doubles the block's capacitance, so the figures show the wiring's share but not the block's exact figures.
     - settled at two points outside CI; lonbar:tool:amux4_rc
   * - 25
     - ngspice does not hold .ic in a DC analysis, and .nodeset let the stand-in fall into phase 2, so every ron_pass would read 0.
     - moderate
     - Each bistable net is tied through 1 kOhm to the rail of its held level, which carries no current in the held state.
     - The ron row in CI at every corner: 655.9 Ohm (ff_hot) to 1634.0 Ohm (ss_cold), the four channels equal (``signoff sim`` at commit 324ea6d, amux4 notes, section On-resistance).
     - settled

