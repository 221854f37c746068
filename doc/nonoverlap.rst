nonoverlap
==========

nonoverlap makes the two non-overlapping clock phases of amux4 from CLK. It is the cross-coupled NOR generator of *Integrated Filters (lecture notes)*, section Generating the clock signals, driven by CLK divided by 2^n, with a delay chain in each feedback path and buffered outputs for the switches of the next stage.

- CLK is buffered and drives a toggle flip-flop, so c = CLK/2 has a 50 % duty cycle whatever the duty cycle of CLK. With ``divide`` above 1 more toggle flip-flops follow in a ripple chain.
- Phase 1 is p1 = NOR(d2, c) and phase 2 is p2 = NOR(d1, cb), where cb is c inverted and d1 and d2 are PH1 and PH2 delayed.
- p1 drives PH1 through two inverters and PH1B through three; p2 drives PH2 and PH2B the same way.
- Each feedback path starts at the buffered output PH1 (PH2), so a phase can only start once the other phase's output has fallen under its real load and the chain has passed it on.
- A delay stage is a non-inverting pair: a NOR2 of the phase's own latch output (p1 in the path of phase 1) and the stage before, then an inverter whose pmos is at l = 0.13 um and whose nmos is at l = 0.5 um. ``delay_stages`` counts pairs in each path, four by default.

Each delay path is a pulse stretcher. While p1 is high, every NOR of the path pulls its output low at once and every inverter drives its stage high through its short pmos, so d1 is high two gate delays after p1 rises, before PH1 reaches 10 % of VDD. When p1 falls, the path lets go one stage at a time from PH1, through the NOR's pmos stack and the long nmos, so d1 falls a whole chain delay after PH1 has fallen, however short phase 1 was. The NOR takes p1 on its input next to the output, which keeps the stack's inner node off the output while the stage is set.

The flip-flop is a six-NAND edge-triggered D flip-flop with an active-low set. Each is set while EN is low, which is the phase 2 state (c high). EN low therefore ends a running phase 1 at once, and the latch adds its normal gap before phase 2 starts, with CLK running, stopped in either phase or not yet running at power-up, and however early in phase 1 EN falls. While EN is low the phases hold in phase 2. After EN rises, the next rising CLK edge toggles the flip-flop and starts phase 1, which lasts a whole CLK period. With ``divide=0`` the flip-flop takes VSS on the falling CLK edge instead, and c = CLK OR Q, so phase 1 is CLK low and the first phase 1 after EN again starts at a CLK edge.

``blocks.nonoverlap(delay_stages=4, divide=1)`` draws the cell and returns it with its flat SPICE subcircuit. A ``delay_stages`` below 1, a ``divide`` below 0, and any value that is not a whole number (a float, a bool, a string) is refused with a ValueError. ``xschem/nonoverlap.sch`` is typed out from the generator's device list by ``xschem/nonoverlap_sch.py``. The symbol ``xschem/nonoverlap.sym`` is not generated.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - function
   * - CLK
     - Metal3
     - clock, 2^n times the phase rate (2 MHz for 1 MHz phases)
   * - EN
     - Metal3
     - low holds phase 2 at once; the first phase after it rises is a whole phase 1
   * - PH1, PH1B
     - Metal3
     - phase 1 and its complement, each specified for 0.25 pF
   * - PH2, PH2B
     - Metal3
     - phase 2 and its complement, each specified for 0.25 pF
   * - VDD
     - Metal2
     - rail along the top edge, 1.08 V to 1.32 V
   * - VSS
     - Metal2
     - rail over the substrate tie

.. list-table:: Gates of the signed-off cell (sg13_lv devices)
   :header-rows: 1

   * - gates
     - count
     - nmos / pmos
     - l
   * - CLK and EN buffers, c and cb
     - 6
     - 2 / 4 um
     - 0.13 um
   * - first gate of each delay pair (NOR2)
     - 8
     - 2 / 4 um each device
     - 0.13 um
   * - second gate of each delay pair (inverter)
     - 8
     - 2 / 4 um
     - 0.5 um nmos, 0.13 um pmos
   * - flip-flop NAND3 and NAND2
     - 3 and 3
     - 2 / 4 um each device
     - 0.13 um
   * - latch NOR2
     - 2
     - 2 / 4 um each device
     - 0.13 um
   * - first driver stages (a1, b1, a2, b2)
     - 4
     - 4 / 8 um
     - 0.13 um
   * - output drivers
     - 4
     - 16 / 32 um
     - 0.13 um

The NAND2, NAND3 and NOR2 cells are ours (``prims.nand`` and ``prims.nor``), drawn with the MOS generator in the inverter's row. Their stack has bare diffusion between the gates, and their inputs lie on Metal2 pads 0.51 um apart. They pass DRC and LVS alone in ``make sizes`` at l = 0.13 um and 0.5 um. The inverter of a delay pair is ``prims.inverter(2.0, 4.0, 0.5, lp=0.13)``: both gates are centred on one line and joined by one poly plate, and ``make sizes`` draws it alone together with a two-finger inverter whose pmos is the long device.

Layout
------

The 38 gates sit in one row of 82.7 by 13.7 um, in the order of the gate list: the EN and CLK buffers, the flip-flop, c and cb, then for each phase its NOR, its drivers and its delay chain. The cells share the substrate tie at the bottom and the N-well tie at the top. One box of N-well, one of pmos implant and one of tie implant span the row, so that cells of different widths leave no notches. Metal2 rails over both ties carry VDD and VSS and are stitched to the ties every 2 um.

Every pin drops on its own Metal3 column into a channel below the row. Each net has one Metal4 track there, and nets whose columns are at least 0.6 um apart share a track (left-edge assignment), which gives six tracks, one more than before the latch outputs ran along their chains. The six signal ports leave on Metal3 at the lower edge. The generator refuses a row in which two pin columns would come closer than 0.51 um.

EN falling early in phase 1
---------------------------

In the first drawn generator each delay pair was two plain inverters (2/4 um at l = 0.13 um, then 2/4 um at l = 0.7 um), and d1 followed PH1 a whole chain delay late in both directions. EN can fall at any time, and an EN fall within about one chain delay of PH1 rising set the divider while d1 was still low. cb then fell, and p2 = NOR(d1, cb) rose together with p1 falling. With EN passing half VDD 0.3 ns after PH1 passed 10 % of VDD, at typ and 1.08 V and CLK stopped in phase 1, PH2 started 0.138 ns before phase 1 was off, and PH2 drooped to 62 % of VDD and recovered when the delayed PH1 pulse passed through d1 (schematic, ``test_early_en_fall_fails_the_landed_generator``). The phasegap bench below, run on the schematic of that generator, gives -0.141 ns at typ and 1.08 V and -0.103 ns at ff_hot and 1.32 V, and two (typ) and three (ff_hot) of its four EN falls are followed by a second start of phase 2.

The pulse stretcher closes the window, because the chain is set by p1 itself and not by PH1 travelling through it. Its first form had the inverter at l = 0.3 um for both devices and the NOR's inputs the other way round. It held the gap at every EN fall after PH1 had started, but a fall that left PH1 just above 10 % of VDD left the chain half set, and the gap fell to 0.14 ns to 0.22 ns at ff_hot, ff_cold and typ at 1.32 V (design review, phase generator). The inverter's short pmos sets each stage fast enough, and the long nmos keeps the chain delay. In short runs before layout, outside the study, d1 now passes half VDD 9 ps (ff_hot, 1.32 V) to 28 ps (ss_hot, 1.08 V) before PH1 passes 10 %, where the first form was 14 ps to 27 ps late. The NOR's input order matters at power-up: with the stage's own input next to the output, PH1 rose to 109.8 mV (10.2 % of VDD) during the 40 ns supply ramp at sf_hot and 1.08 V on the extracted first form (a study run of the uncommitted first form), and with p1 there it rises to 102.2 mV.

Delay chain
-----------

The nmos of the pair's inverter was sized by a sweep of its length before layout, with the phasegap testbench and 0.25 pF on every output (``make study-nonoverlap``, ``build/study/nonoverlap/chain.csv`` at commit 677c0ec).

.. list-table:: Phase gap before layout against the nmos length of the pair's inverter (22 cases: 11 corners at 1.08 V and 1.32 V)
   :header-rows: 1

   * - pairs
     - nmos l of the inverter
     - smallest gap (ff_cold, 1.32 V)
     - typ, 1.08 V / 1.32 V
     - largest gap (ss_hot, 1.08 V)
     - cases below 0.3 ns
   * - 1
     - 0.4 um
     - 0.132 ns
     - 0.262 / 0.171 ns
     - 0.336 ns
     - 20
   * - 1
     - 0.5 um (drawn)
     - 0.138 ns
     - 0.275 / 0.181 ns
     - 0.356 ns
     - 20
   * - 1
     - 0.6 um
     - 0.147 ns
     - 0.289 / 0.191 ns
     - 0.377 ns
     - 19
   * - 4
     - 0.4 um
     - 0.405 ns
     - 0.776 / 0.528 ns
     - 1.007 ns
     - 0
   * - 4
     - 0.5 um (drawn)
     - 0.430 ns
     - 0.825 / 0.564 ns
     - 1.083 ns
     - 0
   * - 4
     - 0.6 um
     - 0.458 ns
     - 0.877 / 0.603 ns
     - 1.163 ns
     - 0

At 0.5 um four pairs hold 0.430 ns at ff_cold and 1.32 V before layout, the fastest case, close to the 0.456 ns of the first generator. This leaves room for the channel's drivers, which take up to 0.164 ns of the gap at ss_hot and 0.035 ns at ff_cold (the amux4 gap row holds at least 0.455 ns at every switch gate, amux4 notes, section Gap), and for 0.8 of the output edge time. One pair still gives a real gap at every corner, which is below 0.3 ns at typ (0.275 ns at 1.08 V), as the budget asks, so the one_stage_delay fault is caught by a measured gap and not by a stopped clock. A longer nmos slows the set as well as the release. With the NOR's inputs in the first order, 0.6 um lost the runt case at ff_hot, ff_cold and typ at 1.32 V and at ff_hot and 1.08 V (0.17 ns to 0.25 ns), where 0.5 um held, and 0.6 um was not searched again in the final order.

Results
-------

All figures below are from the extracted cell (rc) at commit 677c0ec, made with ``make study-nonoverlap`` (``signoff sim`` of the benches phasegap, runt, en_stop and nonoverlap_power at every corner and both supplies). The same phasegap runs make the phase_gap row of ``signoff run signoff/amux4.toml``, which is met at every corner and both supplies. nonoverlap passes drc, lvs, pex and lef there.

The gap is taken as in the phase_gap row. Phase k is off when PHk is below 10 % of VDD and PHkB above 90 % (the later crossing), and it has started when PHk is above 10 % or PHkB below 90 % (the earlier crossing). The phasegap bench first runs to the first phase 1 (10 ns) and reads the delay from the CLK edge to PH1 passing 10 % and the gap before it. The main run has CLK at 125 MHz, so each phase lasts 8 ns, and after one settling period it measures two transitions of each kind. Four EN tests follow, in which a CLK edge starts phase 1 and EN passes half VDD 0, 1/3, 2/3 and 1 of that gap after PH1 passes 10 %, and rises again 6.2 ns after the edge. The smallest gap over every transition, the forced ones included, is the row's figure. A count of transitions or phase starts off the expected one clamps the gap to 0, so a phase that stops, never starts or pulses twice fails. Edge times are 10 % to 90 %, taken at CLK 2 MHz (1 MHz phases) in nonoverlap_power, which also gives the mean supply current over one phase period with 0.25 pF on every output.

.. list-table:: Phase gap of the extracted cell (ns)
   :header-rows: 1

   * - corner
     - VDD
     - phase 1 to 2
     - phase 2 to 1
     - after EN falls
     - smallest
   * - typ
     - 1.08
     - 0.872
     - 0.900
     - 0.872
     - 0.872
   * - typ
     - 1.32
     - 0.592
     - 0.612
     - 0.592
     - 0.592
   * - tt_cold
     - 1.08
     - 0.832
     - 0.856
     - 0.832
     - 0.832
   * - tt_cold
     - 1.32
     - 0.545
     - 0.562
     - 0.545
     - 0.545
   * - tt_hot
     - 1.08
     - 0.922
     - 0.955
     - 0.922
     - 0.922
   * - tt_hot
     - 1.32
     - 0.663
     - 0.687
     - 0.663
     - 0.663
   * - ss_cold
     - 1.08
     - 1.056
     - 1.088
     - 1.056
     - 1.056
   * - ss_cold
     - 1.32
     - 0.655
     - 0.677
     - 0.656
     - 0.655
   * - ss_hot
     - 1.08
     - 1.157
     - 1.198
     - 1.157
     - 1.157
   * - ss_hot
     - 1.32
     - 0.793
     - 0.823
     - 0.793
     - 0.793
   * - ff_cold
     - 1.08
     - 0.653
     - 0.673
     - 0.653
     - 0.653
   * - ff_cold
     - 1.32
     - 0.446
     - 0.463
     - 0.449
     - 0.446
   * - ff_hot
     - 1.08
     - 0.741
     - 0.770
     - 0.743
     - 0.741
   * - ff_hot
     - 1.32
     - 0.553
     - 0.574
     - 0.553
     - 0.553
   * - sf_cold
     - 1.08
     - 0.793
     - 0.817
     - 0.793
     - 0.793
   * - sf_cold
     - 1.32
     - 0.525
     - 0.542
     - 0.525
     - 0.525
   * - sf_hot
     - 1.08
     - 0.881
     - 0.915
     - 0.882
     - 0.881
   * - sf_hot
     - 1.32
     - 0.637
     - 0.662
     - 0.637
     - 0.637
   * - fs_cold
     - 1.08
     - 0.872
     - 0.898
     - 0.872
     - 0.872
   * - fs_cold
     - 1.32
     - 0.562
     - 0.581
     - 0.562
     - 0.562
   * - fs_hot
     - 1.08
     - 0.967
     - 1.001
     - 0.967
     - 0.967
   * - fs_hot
     - 1.32
     - 0.688
     - 0.713
     - 0.689
     - 0.688

The smallest gap is 0.446 ns at ff_cold and 1.32 V, 0.15 ns above the limit, and the largest 1.157 ns at ss_hot and 1.08 V. Every EN fall ends phase 1 with the normal gap: the gap after an EN fall is within 4 ps of the gap after a CLK edge at every corner, and every phase starts exactly once a period. Phase 2 to 1 is 16 ps to 40 ps longer than phase 1 to 2 on the extracted cell. Before layout the two kinds agree within 1 ps, so the difference comes from the wiring, which was not traced further. Extraction adds 4 % to 7 % to the gap before layout.

.. list-table:: Output edges (10 % to 90 %, ps), CLK to PH1 (ns) and supply current at 1 MHz phases (uA), extracted
   :header-rows: 1

   * - corner
     - VDD
     - PH1 rise / fall
     - PH1B rise / fall
     - PH2 rise / fall
     - PH2B rise / fall
     - CLK to PH1
     - supply
   * - typ
     - 1.08
     - 202 / 146
     - 148 / 176
     - 180 / 160
     - 135 / 160
     - 1.83
     - 2.80
   * - typ
     - 1.32
     - 144 / 104
     - 95 / 121
     - 147 / 113
     - 108 / 108
     - 1.22
     - 3.45
   * - tt_cold
     - 1.08
     - 179 / 140
     - 121 / 155
     - 195 / 174
     - 140 / 162
     - 1.81
     - 2.75
   * - tt_cold
     - 1.32
     - 142 / 104
     - 95 / 104
     - 119 / 114
     - 102 / 105
     - 1.14
     - 3.38
   * - tt_hot
     - 1.08
     - 183 / 182
     - 149 / 161
     - 226 / 166
     - 189 / 171
     - 1.92
     - 3.42
   * - tt_hot
     - 1.32
     - 157 / 114
     - 101 / 119
     - 160 / 112
     - 102 / 120
     - 1.35
     - 4.22
   * - ss_cold
     - 1.08
     - 255 / 210
     - 194 / 200
     - 232 / 185
     - 154 / 175
     - 2.21
     - 2.71
   * - ss_cold
     - 1.32
     - 128 / 110
     - 99 / 105
     - 162 / 123
     - 124 / 123
     - 1.37
     - 3.35
   * - ss_hot
     - 1.08
     - 270 / 195
     - 173 / 224
     - 204 / 203
     - 169 / 190
     - 2.38
     - 2.90
   * - ss_hot
     - 1.32
     - 182 / 134
     - 122 / 150
     - 145 / 149
     - 135 / 122
     - 1.61
     - 3.61
   * - ff_cold
     - 1.08
     - 174 / 136
     - 117 / 131
     - 164 / 152
     - 120 / 131
     - 1.42
     - 2.78
   * - ff_cold
     - 1.32
     - 121 / 78
     - 72 / 88
     - 102 / 103
     - 89 / 73
     - 0.95
     - 3.50
   * - ff_hot
     - 1.08
     - 163 / 132
     - 110 / 147
     - 184 / 148
     - 168 / 139
     - 1.55
     - 5.36
   * - ff_hot
     - 1.32
     - 124 / 93
     - 82 / 105
     - 140 / 108
     - 92 / 103
     - 1.14
     - 6.54
   * - sf_cold
     - 1.08
     - 205 / 151
     - 126 / 163
     - 188 / 191
     - 141 / 139
     - 1.73
     - 2.74
   * - sf_cold
     - 1.32
     - 106 / 90
     - 79 / 92
     - 130 / 111
     - 103 / 99
     - 1.14
     - 3.41
   * - sf_hot
     - 1.08
     - 217 / 152
     - 160 / 171
     - 197 / 175
     - 184 / 181
     - 1.85
     - 3.62
   * - sf_hot
     - 1.32
     - 151 / 119
     - 104 / 114
     - 149 / 126
     - 106 / 117
     - 1.30
     - 4.42
   * - fs_cold
     - 1.08
     - 229 / 139
     - 125 / 167
     - 188 / 151
     - 130 / 156
     - 1.81
     - 2.78
   * - fs_cold
     - 1.32
     - 116 / 100
     - 90 / 89
     - 116 / 115
     - 109 / 98
     - 1.18
     - 3.45
   * - fs_hot
     - 1.08
     - 244 / 179
     - 148 / 179
     - 211 / 198
     - 169 / 186
     - 1.93
     - 3.42
   * - fs_hot
     - 1.32
     - 180 / 112
     - 105 / 121
     - 166 / 126
     - 111 / 125
     - 1.38
     - 4.29

The edges are 72 ps to 270 ps. The supply current at 1 MHz phases is 2.7 uA to 6.5 uA, of which 1.08 uA to 1.32 uA charges the four loads. The rest is the gates' own capacitance and, at the hot corners, leakage.

Runt phase 1
------------

The runt bench (``xschem/tb_nonoverlap_runt.sch``) searches for the EN fall that leaves the chain least set. After the same first run it bisects the EN fall between 0.6 ns before PH1's 10 % crossing (no phase 1) and the crossing itself (phase 1 started) in 13 short runs, to 0.15 ps, and takes the gap after the runt in the last run in which phase 1 started. These runs let the step grow to 50 ps where nothing switches. A bracket that does not hold, or a run in which phase 2 never starts again, gives a gap of 0. The bench is not read by a row. The study runs it on the extracted cell, and CI runs it on the schematic at ff_hot, ff_cold and typ at 1.32 V and on the first generator at ff_hot and 1.32 V.

.. list-table:: Runt phase 1 of the extracted cell
   :header-rows: 1

   * - corner
     - VDD
     - EN fall against PH1 at 10 % (ns)
     - PH1 peak (% of VDD)
     - gap after the runt (ns)
     - gap before it (ns)
   * - typ
     - 1.08
     - -0.276
     - 10.1
     - 0.947
     - 0.901
   * - typ
     - 1.32
     - -0.174
     - 10.1
     - 0.643
     - 0.611
   * - tt_cold
     - 1.08
     - -0.282
     - 10.1
     - 0.900
     - 0.856
   * - tt_cold
     - 1.32
     - -0.179
     - 10.0
     - 0.596
     - 0.561
   * - tt_hot
     - 1.08
     - -0.272
     - 10.0
     - 0.985
     - 0.956
   * - tt_hot
     - 1.32
     - -0.182
     - 10.1
     - 0.715
     - 0.687
   * - ss_cold
     - 1.08
     - -0.357
     - 10.0
     - 1.133
     - 1.087
   * - ss_cold
     - 1.32
     - -0.212
     - 10.0
     - 0.725
     - 0.675
   * - ss_hot
     - 1.08
     - -0.350
     - 10.0
     - 1.251
     - 1.198
   * - ss_hot
     - 1.32
     - -0.231
     - 10.2
     - 0.862
     - 0.822
   * - ff_cold
     - 1.08
     - -0.218
     - 10.0
     - 0.708
     - 0.673
   * - ff_cold
     - 1.32
     - -0.141
     - 10.0
     - 0.490
     - 0.460
   * - ff_hot
     - 1.08
     - -0.212
     - 10.0
     - 0.798
     - 0.769
   * - ff_hot
     - 1.32
     - -0.135
     - 10.1
     - 0.596
     - 0.573
   * - sf_cold
     - 1.08
     - -0.287
     - 10.8
     - 0.844
     - 0.817
   * - sf_cold
     - 1.32
     - -0.176
     - 10.0
     - 0.569
     - 0.542
   * - sf_hot
     - 1.08
     - -0.268
     - 10.0
     - 0.932
     - 0.915
   * - sf_hot
     - 1.32
     - -0.186
     - 10.1
     - 0.689
     - 0.660
   * - fs_cold
     - 1.08
     - -0.279
     - 10.1
     - 0.961
     - 0.898
   * - fs_cold
     - 1.32
     - -0.173
     - 10.1
     - 0.617
     - 0.578
   * - fs_hot
     - 1.08
     - -0.281
     - 10.1
     - 1.043
     - 1.001
   * - fs_hot
     - 1.32
     - -0.188
     - 10.0
     - 0.753
     - 0.712

The gap after the runt is larger than the gap before it at every corner and both supplies, by 17 ps to 62 ps, and the smallest is 0.490 ns at ff_cold and 1.32 V. The boundary lies 0.135 ns to 0.357 ns before PH1 would pass 10 %, and PH1 then peaks at 10.0 % to 10.8 % of VDD. The same search on the schematic of the first generator gives 0.058 ns at ff_hot and 1.32 V and 0.091 ns at typ and 1.08 V, so that generator failed this case too.

EN sequence
-----------

The testbench en_stop (``xschem/tb_nonoverlap_en.sch``) runs one transient with 0.25 pF on every output, after a first run to 58 ns that reads the delay from the CLK edge at 55 ns to PH1 passing 10 %:

#. VDD ramps from 0 V over 40 ns with CLK and EN low. PH1 must stay below 10 % of VDD and PH2 must come up.
#. EN rises at 50 ns with CLK low, and CLK starts at 55 ns. The first PH1 pulse must be as wide as a later one, within 2 %.
#. CLK stops low after the edge that starts a phase 1, and EN falls in that phase 1 at 102 ns. PH1 must fall and phase 2 must start after a gap of at least 0.3 ns.
#. EN rises with CLK stopped, and PH1 must stay low. CLK restarts, and the first PH1 pulse must again be whole.
#. CLK stops in phase 2 and EN falls. PH1 must stay low.
#. EN rises, one CLK edge at 170 ns starts phase 1 and CLK stops again. EN passes half VDD 0.2 ns after PH1 passes 10 %. Phase 2 must start after a gap of at least 0.3 ns.
#. Over the whole run, each phase must rise through 90 % of VDD exactly six times after power-up, so that a droop that recovers counts as a second pulse.

.. list-table:: EN sequence of the extracted cell
   :header-rows: 1

   * - corner
     - VDD
     - PH1 at power-up (mV)
     - first phase 1 ratio (power-up / restart)
     - gap after EN falls at 102 ns (ns)
     - gap after EN falls 0.2 ns into phase 1 (ns)
     - EN to phase 1 off (ns)
     - PH1 / PH2 pulses
     - PH1 while held (mV)
     - fails
   * - typ
     - 1.08
     - 72.8
     - 0.9999 / 0.9999
     - 0.872
     - 0.872
     - 0.630
     - 6 / 6
     - 0.24
     - 
   * - typ
     - 1.32
     - 74.1
     - 1.0000 / 1.0000
     - 0.591
     - 0.591
     - 0.437
     - 6 / 6
     - 0.40
     - 
   * - tt_cold
     - 1.08
     - 67.2
     - 0.9998 / 0.9999
     - 0.831
     - 0.831
     - 0.629
     - 6 / 6
     - 0.25
     - 
   * - tt_cold
     - 1.32
     - 68.5
     - 0.9999 / 1.0000
     - 0.544
     - 0.543
     - 0.420
     - 6 / 6
     - 0.41
     - 
   * - tt_hot
     - 1.08
     - 79.5
     - 0.9999 / 0.9999
     - 0.922
     - 0.922
     - 0.633
     - 6 / 6
     - 0.22
     - 
   * - tt_hot
     - 1.32
     - 81.5
     - 1.0000 / 1.0000
     - 0.662
     - 0.662
     - 0.461
     - 6 / 6
     - 0.38
     - 
   * - ss_cold
     - 1.08
     - 70.4
     - 0.9997 / 0.9999
     - 1.056
     - 1.056
     - 0.775
     - 6 / 6
     - 0.22
     - 
   * - ss_cold
     - 1.32
     - 71.5
     - 0.9999 / 1.0000
     - 0.655
     - 0.655
     - 0.495
     - 6 / 6
     - 0.37
     - 
   * - ss_hot
     - 1.08
     - 81.2
     - 0.9999 / 0.9999
     - 1.158
     - 1.158
     - 0.788
     - 6 / 6
     - 0.19
     - 
   * - ss_hot
     - 1.32
     - 82.7
     - 0.9999 / 0.9999
     - 0.793
     - 0.793
     - 0.554
     - 6 / 6
     - 0.31
     - 
   * - ff_cold
     - 1.08
     - 67.2
     - 0.9999 / 1.0000
     - 0.652
     - 0.652
     - 0.508
     - 6 / 6
     - 0.28
     - 
   * - ff_cold
     - 1.32
     - 68.5
     - 1.0000 / 1.0000
     - 0.446
     - 0.446
     - 0.353
     - 6 / 6
     - 0.50
     - 
   * - ff_hot
     - 1.08
     - 71.0
     - 1.0000 / 1.0000
     - 0.741
     - 0.741
     - 0.514
     - 6 / 6
     - 0.30
     - 
   * - ff_hot
     - 1.32
     - 73.4
     - 1.0000 / 1.0000
     - 0.552
     - 0.552
     - 0.386
     - 6 / 6
     - 0.48
     - 
   * - sf_cold
     - 1.08
     - 82.2
     - 0.9999 / 0.9999
     - 0.792
     - 0.792
     - 0.620
     - 6 / 6
     - 0.24
     - 
   * - sf_cold
     - 1.32
     - 83.6
     - 0.9999 / 1.0000
     - 0.524
     - 0.524
     - 0.413
     - 6 / 6
     - 0.42
     - 
   * - sf_hot
     - 1.08
     - 102.2
     - 0.9999 / 0.9999
     - 0.882
     - 0.881
     - 0.622
     - 6 / 6
     - 0.24
     - 
   * - sf_hot
     - 1.32
     - 104.5
     - 1.0000 / 1.0000
     - 0.636
     - 0.636
     - 0.453
     - 6 / 6
     - 0.39
     - 
   * - fs_cold
     - 1.08
     - 60.9
     - 0.9999 / 0.9999
     - 0.872
     - 0.872
     - 0.639
     - 6 / 6
     - 0.25
     - 
   * - fs_cold
     - 1.32
     - 62.0
     - 0.9999 / 1.0000
     - 0.561
     - 0.561
     - 0.426
     - 6 / 6
     - 0.41
     - 
   * - fs_hot
     - 1.08
     - 60.9
     - 0.9999 / 0.9999
     - 0.967
     - 0.967
     - 0.650
     - 6 / 6
     - 0.22
     - 
   * - fs_hot
     - 1.32
     - 62.8
     - 1.0000 / 1.0000
     - 0.687
     - 0.687
     - 0.473
     - 6 / 6
     - 0.37
     - 

Every step holds at every corner and both supplies. The gap after EN falls equals the running gap at 102 ns and 0.2 ns into phase 1 alike, because EN acts through the flip-flop and the latch like a CLK edge and the chain is set before PH1 rises. The smallest margin is the power-up step: PH1 rises to 102.2 mV (9.5 % of VDD) at sf_hot and 1.08 V during the ramp, while every device is below threshold, against the 10 % that the bench allows. The first drawn generator reached 98.7 mV there.

EN is asynchronous, so an EN that rises close to a rising CLK edge may or may not be taken at that edge. A sweep of the first generator before layout at typ and 1.08 V, in 2 ps steps of EN against the CLK edge, showed EN rising up to 32 ps before the edge taken at that edge, with phase 1 starting at most 0.17 ns late (18.69 ns wide against 18.86 ns), and EN rising later taken at the next edge. No short phase 1 and no overlap appeared. This sweep was not run again on the stretcher, and finer steps and other corners were not run. Power-up with EN high is not specified: the flip-flop then comes up in either state, and only the latch keeps the phases apart.

Measurement checks
------------------

- ``tests/test_phasegap.py`` runs the phasegap bench on stand-in cells made of PWL sources with known edges, typed out by ``tests/cases/stubs/phasegap_stubs.py``: gaps of 0.305 ns and 0.295 ns with each kind of transition the smaller and with an EN test the smallest, PH1B lagging PH1 and PH2B leading PH2, an overlap at a CLK edge (-0.08 ns and -0.1 ns) and after an EN fall (-0.14 ns), a phase 2 that turns off and on again, a phase that stops toggling and one that never starts (0 or below, never a failed measure), and a missing cell (an error). The EN placement read by the bench (1.04 ns delay and 0.15 ns steps) is checked against the stand-ins' edges.
- The runt bench is run on stand-ins that sample EN at 5.8 ns: runt gaps of 0.305 ns, 0.295 ns and -0.1 ns, a stand-in whose runt is not the smallest gap, and two that ignore EN (a runt gap of 0). The EN offset of the boundary (-0.2404 ns) is checked against the stand-ins' sampling time.
- The en_stop bench is run on a correct stand-in and on four wrong ones (EN ignored, EN rising starts phase 1, phase 2 starting 0.14 ns early after the last EN fall, PH2 drooping to 60 % and recovering), and the checks tell them apart. Each check is tested just past its limit in ``tests/test_study.py``.
- ``test_gap_against_a_second_reading`` simulates the schematic at typ and 1.08 V, writes the four outputs and EN, reads each gap again from the interpolated crossings in Python, and reads each EN fall against PH1's 10 % crossing. The gaps agree within 1 ps and the EN offsets within 6 ps, because the first run's delay differs from that of a later period by a few picoseconds.
- ``test_early_en_fall_on_the_schematic`` and ``test_early_en_fall_fails_the_landed_generator`` take EN low 0.3 ns after PH1 passes 10 % with CLK stopped, and read the gap and the PH2 pulses from the written waveforms: 0.792 ns and one pulse on the stretcher, -0.138 ns and two pulses on the first generator, which the tests rebuild from ``tests/faults/plain_delay_chain.patch``.
- ``test_supply_current_and_edges_against_a_second_reading`` doubles the four loads on the schematic at typ. The supply current rises by 4 x 0.25 pF x 1.08 V x 1 MHz = 1.08 uA within 5 %, and the PH1 rise time agrees with a reading of the written waveform within 1 ps.
- ``test_divider_function`` simulates the generator's netlist before layout at typ with divide 0, 1 and 2 and checks the phase period (10, 20 and 40 ns at CLK 100 MHz), the phase width and the time of the first phase 1.

Faults
------

The fault one_stage_delay (``tests/faults/one_stage_delay.patch``) sets the default stage count from four to one in the generator and in the typed-out schematic, and the build remakes the layout and both netlists. ``signoff run signoff/amux4.toml`` in ``.ci/run`` on a clean clone at commit 677c0ec caught it through spec:phase_gap: the gap fell to 0.153 ns at ff_cold and 1.32 V, and 14 of the 22 corner and supply cases fell below 0.3 ns (0.153 ns to 0.409 ns in all).

The fault plain_delay_chain (``tests/faults/plain_delay_chain.patch``) turns every delay pair back into the first generator's two plain inverters, in the generator and in the schematic. It is caught by ``test_early_en_fall_on_the_schematic``, which the fault runs on the rebuilt schematic netlist, in the same run: the test failed on the patched copy. The phase_gap row would catch it as well (the phasegap bench gives -0.141 ns on that schematic at typ and 1.08 V), but the row would simulate all 22 cases again, where the test takes seconds. The faults group took 413 s in that CI run, most of it in one_stage_delay.

Not covered
-----------

- Mismatch of the delay chain is not simulated here. The gap_yield row of amux4 will run it at the switch gates.
- The runt search is not part of the phase_gap row, so signoff does not run it on the extracted cell. The study does, and CI runs it before layout at three corners.
- EN glitches shorter than 1 ns, EN rising within a few picoseconds of a CLK edge, and a runt phase 2 from a divider near its metastable point were not simulated on the stretcher. The design review lists what its reviewer ran.
- Power-up with a 1 ns or 1 us supply ramp was run by the reviewer at typ and 1.32 V only. The en_stop bench ramps over 40 ns.
- ``divide`` 0 and 2 were simulated only before layout at typ. Their layouts (divide 0 with two pairs, divide 2 with one pair) pass DRC and LVS in ``make sizes``, and only the default (divide 1, four pairs) is signed off.
- The datasheet of the cell is not generated yet (``lonbar:view:nonoverlap.datasheet``).
