nonoverlap
==========

nonoverlap makes the two non-overlapping clock phases of amux4 from CLK. It is the cross-coupled NOR generator of *Integrated Filters (lecture notes)*, section Generating the clock signals, driven by CLK divided by 2^n, with a delay chain in each feedback path and buffered outputs for the switches of the next stage.

- CLK is buffered and drives a toggle flip-flop, so c = CLK/2 has a 50 % duty cycle whatever the duty cycle of CLK. With ``divide`` above 1 more toggle flip-flops follow in a ripple chain.
- Phase 1 is p1 = NOR(d2, c) and phase 2 is p2 = NOR(d1, cb), where cb is c inverted and d1 and d2 are PH1 and PH2 delayed.
- p1 drives PH1 through two inverters and PH1B through three; p2 drives PH2 and PH2B the same way.
- Each feedback path starts at the buffered output PH1 (PH2), so a phase can only start once the other phase's output has fallen under its real load and the chain has passed it on.
- A delay stage is a non-inverting pair, a small inverter followed by a long-channel one. ``delay_stages`` counts pairs in each path, four by default.

The flip-flop is a six-NAND edge-triggered D flip-flop with an active-low set. Each is set while EN is low, which is the phase 2 state (c high). EN low therefore ends a running phase 1 at once, and the latch adds its normal gap before phase 2 starts, with CLK running, stopped in either phase or not yet running at power-up. While EN is low the phases hold in phase 2. After EN rises, the next rising CLK edge toggles the flip-flop and starts phase 1, which lasts a whole CLK period. With ``divide=0`` the flip-flop takes VSS on the falling CLK edge instead, and c = CLK OR Q, so phase 1 is CLK low and the first phase 1 after EN again starts at a CLK edge.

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
   * - CLK and EN buffers, c and cb, first inverter of each delay pair
     - 14
     - 2 / 4 um
     - 0.13 um
   * - second inverter of each delay pair
     - 8
     - 2 / 4 um
     - 0.70 um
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

The NAND2, NAND3 and NOR2 cells are ours (``prims.nand`` and ``prims.nor``), drawn with the MOS generator in the inverter's row. Their stack has bare diffusion between the gates, and their inputs lie on Metal2 pads 0.51 um apart. They pass DRC and LVS alone in ``make sizes`` at l = 0.13 um and 0.5 um.

Layout
------

The 38 gates sit in one row of 83.2 by 13.1 um, in the order of the gate list: the EN and CLK buffers, the flip-flop, c and cb, then for each phase its NOR, its drivers and its delay chain. The cells share the substrate tie at the bottom and the N-well tie at the top. One box of N-well, one of pmos implant and one of tie implant span the row, so that cells of different widths leave no notches. Metal2 rails over both ties carry VDD and VSS and are stitched to the ties every 2 um.

Every pin drops on its own Metal3 column into a channel below the row. Each net has one Metal4 track there, and nets whose columns are at least 0.6 um apart share a track (left-edge assignment), which gives five tracks. The six signal ports leave on Metal3 at the lower edge. The generator refuses a row in which two pin columns would come closer than 0.51 um.

Delay chain
-----------

The second inverter of a pair was sized by a sweep of its length before layout, with the phasegap testbench and 0.25 pF on every output (``make study-nonoverlap``, ``build/study/nonoverlap/chain.csv`` at commit 08a8e10).

.. list-table:: Phase gap before layout against the length of the slow inverter (22 cases: 11 corners at 1.08 V and 1.32 V)
   :header-rows: 1

   * - pairs
     - l of the slow inverter
     - smallest gap (ff_cold, 1.32 V)
     - typ, 1.08 V / 1.32 V
     - largest gap (ss_hot, 1.08 V)
     - cases below 0.3 ns
   * - 1
     - 0.5 um
     - 0.118 ns
     - 0.226 / 0.154 ns
     - 0.299 ns
     - 22
   * - 1
     - 0.7 um
     - 0.146 ns
     - 0.274 / 0.191 ns
     - 0.369 ns
     - 17
   * - 1
     - 1.0 um
     - 0.193 ns
     - 0.356 / 0.256 ns
     - 0.492 ns
     - 8
   * - 4
     - 0.5 um
     - 0.344 ns
     - 0.629 / 0.452 ns
     - 0.857 ns
     - 0
   * - 4
     - 0.7 um (drawn)
     - 0.456 ns
     - 0.826 / 0.606 ns
     - 1.148 ns
     - 0
   * - 4
     - 1.0 um
     - 0.650 ns
     - 1.164 / 0.871 ns
     - 1.650 ns
     - 0

At l = 0.7 um four pairs hold 0.456 ns at ff_cold and 1.32 V, the fastest case. This leaves room for the channel's drivers, which take up to 0.164 ns of the gap at ss_hot and 0.035 ns at ff_cold (``lonbar:miss:channel_gap_loss``), and for 0.8 of the output edge time. One pair still gives a real gap at every corner, which is below 0.3 ns at typ (0.27 ns at 1.08 V), as the budget asks, so the one_stage_delay fault is caught by a measured gap and not by a stopped clock. At 0.5 um four pairs would keep only 0.044 ns of margin, and at 1.0 um one pair would pass the row in 14 of the 22 cases.

Results
-------

All figures below are from the extracted cell (rc) at commit 08a8e10, made with ``make study-nonoverlap`` (``signoff sim`` of the benches phasegap, en_stop and nonoverlap_power at every corner and both supplies). The same phasegap runs make the phase_gap row of ``signoff run signoff/amux4.toml``, which is met at every corner and both supplies. nonoverlap passes drc, lvs, pex and lef there.

The gap is taken as in the phase_gap row. Phase k is off when PHk is below 10 % of VDD and PHkB above 90 % (the later crossing), and it has started when PHk is above 10 % or PHkB below 90 % (the earlier crossing). The bench runs CLK at 100 MHz, so each phase lasts 10 ns, and measures three transitions of each kind after one settling period. Edge times are 10 % to 90 %, taken at CLK 2 MHz (1 MHz phases) in nonoverlap_power, which also gives the mean supply current over one phase period with 0.25 pF on every output.

.. list-table:: Phase gap of the extracted cell (ns)
   :header-rows: 1

   * - corner
     - VDD
     - phase 1 to 2
     - phase 2 to 1
     - smallest
   * - typ
     - 1.08
     - 0.876
     - 0.872
     - 0.872
   * - typ
     - 1.32
     - 0.641
     - 0.639
     - 0.639
   * - tt_cold
     - 1.08
     - 0.781
     - 0.775
     - 0.775
   * - tt_cold
     - 1.32
     - 0.558
     - 0.554
     - 0.554
   * - tt_hot
     - 1.08
     - 1.032
     - 1.030
     - 1.030
   * - tt_hot
     - 1.32
     - 0.784
     - 0.783
     - 0.783
   * - ss_cold
     - 1.08
     - 0.941
     - 0.933
     - 0.933
   * - ss_cold
     - 1.32
     - 0.644
     - 0.640
     - 0.640
   * - ss_hot
     - 1.08
     - 1.223
     - 1.220
     - 1.220
   * - ss_hot
     - 1.32
     - 0.898
     - 0.896
     - 0.896
   * - ff_cold
     - 1.08
     - 0.652
     - 0.648
     - 0.648
   * - ff_cold
     - 1.32
     - 0.483
     - 0.481
     - 0.481
   * - ff_hot
     - 1.08
     - 0.882
     - 0.882
     - 0.882
   * - ff_hot
     - 1.32
     - 0.689
     - 0.689
     - 0.689
   * - sf_cold
     - 1.08
     - 0.774
     - 0.770
     - 0.770
   * - sf_cold
     - 1.32
     - 0.556
     - 0.554
     - 0.554
   * - sf_hot
     - 1.08
     - 1.025
     - 1.025
     - 1.025
   * - sf_hot
     - 1.32
     - 0.778
     - 0.779
     - 0.778
   * - fs_cold
     - 1.08
     - 0.792
     - 0.784
     - 0.784
   * - fs_cold
     - 1.32
     - 0.560
     - 0.556
     - 0.556
   * - fs_hot
     - 1.08
     - 1.045
     - 1.041
     - 1.041
   * - fs_hot
     - 1.32
     - 0.791
     - 0.790
     - 0.790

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
     - 144 / 149
     - 140 / 136
     - 154 / 170
     - 166 / 138
     - 1.75
     - 2.91
   * - typ
     - 1.32
     - 120 / 106
     - 101 / 103
     - 99 / 100
     - 93 / 88
     - 1.22
     - 3.61
   * - tt_cold
     - 1.08
     - 151 / 150
     - 138 / 122
     - 131 / 143
     - 169 / 123
     - 1.64
     - 2.87
   * - tt_cold
     - 1.32
     - 95 / 87
     - 97 / 84
     - 103 / 96
     - 106 / 87
     - 1.12
     - 3.57
   * - tt_hot
     - 1.08
     - 173 / 153
     - 170 / 160
     - 163 / 190
     - 146 / 152
     - 1.91
     - 3.50
   * - tt_hot
     - 1.32
     - 141 / 119
     - 112 / 116
     - 134 / 123
     - 110 / 110
     - 1.39
     - 4.25
   * - ss_cold
     - 1.08
     - 177 / 174
     - 146 / 152
     - 161 / 187
     - 188 / 144
     - 2.00
     - 2.85
   * - ss_cold
     - 1.32
     - 117 / 110
     - 108 / 99
     - 120 / 112
     - 102 / 102
     - 1.31
     - 3.48
   * - ss_hot
     - 1.08
     - 219 / 201
     - 184 / 192
     - 215 / 208
     - 183 / 188
     - 2.30
     - 2.98
   * - ss_hot
     - 1.32
     - 165 / 131
     - 128 / 137
     - 142 / 128
     - 143 / 125
     - 1.62
     - 3.67
   * - ff_cold
     - 1.08
     - 129 / 115
     - 110 / 114
     - 104 / 121
     - 126 / 96
     - 1.36
     - 2.96
   * - ff_cold
     - 1.32
     - 89 / 80
     - 74 / 79
     - 83 / 87
     - 77 / 68
     - 0.97
     - 3.68
   * - ff_hot
     - 1.08
     - 139 / 142
     - 126 / 131
     - 143 / 165
     - 126 / 126
     - 1.62
     - 5.30
   * - ff_hot
     - 1.32
     - 109 / 100
     - 94 / 99
     - 104 / 106
     - 107 / 99
     - 1.22
     - 6.49
   * - sf_cold
     - 1.08
     - 138 / 147
     - 135 / 114
     - 138 / 155
     - 184 / 113
     - 1.66
     - 2.89
   * - sf_cold
     - 1.32
     - 97 / 87
     - 80 / 82
     - 97 / 97
     - 84 / 85
     - 1.12
     - 3.59
   * - sf_hot
     - 1.08
     - 174 / 154
     - 133 / 164
     - 168 / 177
     - 141 / 160
     - 1.88
     - 3.70
   * - sf_hot
     - 1.32
     - 129 / 106
     - 113 / 115
     - 118 / 122
     - 116 / 107
     - 1.38
     - 4.56
   * - fs_cold
     - 1.08
     - 150 / 148
     - 148 / 118
     - 159 / 162
     - 156 / 132
     - 1.66
     - 2.85
   * - fs_cold
     - 1.32
     - 111 / 105
     - 102 / 88
     - 104 / 96
     - 102 / 88
     - 1.13
     - 3.56
   * - fs_hot
     - 1.08
     - 163 / 170
     - 181 / 151
     - 168 / 172
     - 177 / 148
     - 1.96
     - 3.52
   * - fs_hot
     - 1.32
     - 128 / 118
     - 115 / 113
     - 137 / 137
     - 125 / 112
     - 1.42
     - 4.28

The smallest gap is 0.48 ns at ff_cold and 1.32 V, 0.18 ns above the limit, and the largest 1.22 ns at ss_hot and 1.08 V. Extraction adds 5 % to 6 % to the gap before layout. The two kinds of transition differ by at most 9 ps, because both halves of the generator are drawn alike. The supply current at 1 MHz phases is 2.8 uA to 6.5 uA, of which 1.08 uA to 1.32 uA charges the four loads. The rest is the gates' own capacitance and, at the hot corners, leakage.

EN sequence
-----------

The testbench en_stop (``xschem/tb_nonoverlap_en.sch``) runs one transient with 0.25 pF on every output:

#. VDD ramps from 0 V over 40 ns with CLK and EN low. PH1 must stay below 10 % of VDD and PH2 must come up.
#. EN rises at 50 ns with CLK low, and CLK starts at 55 ns. The first PH1 pulse must be as wide as a later one, within 2 %.
#. CLK stops low after the edge that starts a phase 1, and EN falls in that phase 1 at 102 ns. PH1 must fall and phase 2 must start after a gap of at least 0.3 ns.
#. EN rises with CLK stopped, and PH1 must stay low. CLK restarts, and the first PH1 pulse must again be whole.
#. CLK stops in phase 2 and EN falls. PH1 must stay low.

.. list-table:: EN sequence of the extracted cell
   :header-rows: 1

   * - corner
     - VDD
     - PH1 at power-up (mV)
     - first phase 1 ratio (power-up / restart)
     - gap after EN falls (ns)
     - EN to phase 1 off (ns)
     - PH1 while held (mV)
   * - typ
     - 1.08
     - 71.3
     - 1.0000 / 1.0000
     - 0.877
     - 0.567
     - 0.28
   * - typ
     - 1.32
     - 72.6
     - 1.0000 / 1.0000
     - 0.642
     - 0.395
     - 0.47
   * - tt_cold
     - 1.08
     - 66.6
     - 1.0000 / 1.0000
     - 0.781
     - 0.565
     - 0.28
   * - tt_cold
     - 1.32
     - 67.8
     - 1.0000 / 1.0000
     - 0.558
     - 0.380
     - 0.50
   * - tt_hot
     - 1.08
     - 77.5
     - 1.0000 / 1.0000
     - 1.031
     - 0.568
     - 0.27
   * - tt_hot
     - 1.32
     - 79.2
     - 1.0000 / 1.0000
     - 0.784
     - 0.415
     - 0.43
   * - ss_cold
     - 1.08
     - 70.5
     - 1.0000 / 1.0000
     - 0.941
     - 0.695
     - 0.24
   * - ss_cold
     - 1.32
     - 71.5
     - 1.0000 / 1.0000
     - 0.644
     - 0.446
     - 0.44
   * - ss_hot
     - 1.08
     - 79.4
     - 0.9999 / 0.9999
     - 1.223
     - 0.706
     - 0.22
   * - ss_hot
     - 1.32
     - 80.7
     - 1.0000 / 1.0000
     - 0.898
     - 0.498
     - 0.37
   * - ff_cold
     - 1.08
     - 65.8
     - 1.0000 / 1.0000
     - 0.652
     - 0.456
     - 0.34
   * - ff_cold
     - 1.32
     - 67.1
     - 1.0000 / 1.0000
     - 0.482
     - 0.319
     - 0.55
   * - ff_hot
     - 1.08
     - 70.5
     - 1.0000 / 1.0000
     - 0.881
     - 0.461
     - 0.33
   * - ff_hot
     - 1.32
     - 72.4
     - 1.0000 / 1.0000
     - 0.689
     - 0.347
     - 0.50
   * - sf_cold
     - 1.08
     - 79.6
     - 1.0000 / 1.0000
     - 0.774
     - 0.552
     - 0.28
   * - sf_cold
     - 1.32
     - 80.8
     - 1.0000 / 1.0000
     - 0.556
     - 0.371
     - 0.49
   * - sf_hot
     - 1.08
     - 98.7
     - 1.0000 / 0.9999
     - 1.025
     - 0.553
     - 0.27
   * - sf_hot
     - 1.32
     - 100.5
     - 1.0000 / 1.0000
     - 0.779
     - 0.404
     - 0.43
   * - fs_cold
     - 1.08
     - 61.4
     - 1.0000 / 1.0000
     - 0.792
     - 0.580
     - 0.29
   * - fs_cold
     - 1.32
     - 62.5
     - 1.0000 / 1.0000
     - 0.560
     - 0.388
     - 0.50
   * - fs_hot
     - 1.08
     - 60.5
     - 1.0000 / 1.0000
     - 1.044
     - 0.588
     - 0.27
   * - fs_hot
     - 1.32
     - 62.2
     - 1.0000 / 1.0000
     - 0.791
     - 0.428
     - 0.43

Every step holds at every corner and both supplies. The smallest margin is the power-up step: PH1 rises to 98.7 mV (9.1 % of VDD) at sf_hot and 1.08 V during the ramp, while every device is below threshold, against the 10 % that the bench allows. The gap after EN falls equals the running gap, because EN acts through the flip-flop and the latch like a CLK edge.

EN is asynchronous, so an EN that rises close to a rising CLK edge may or may not be taken at that edge. A sweep before layout at typ and 1.08 V, in 2 ps steps of EN against the CLK edge, showed EN rising up to 32 ps before the edge taken at that edge, with phase 1 starting at most 0.17 ns late (18.69 ns wide against 18.86 ns), and EN rising later taken at the next edge. No short phase 1 and no overlap appeared. Finer steps and other corners were not run. Power-up with EN high is not specified: the flip-flop then comes up in either state, and only the latch keeps the phases apart.

Measurement checks
------------------

- ``tests/test_phasegap.py`` runs the phasegap bench on stand-in cells made of PWL sources with known edges: gaps of 0.305 ns and 0.295 ns with each kind of transition the smaller, PH1B lagging PH1 and PH2B leading PH2, an overlap (-0.08 ns and -0.1 ns), a phase that stops toggling and one that never starts (0 or below, never a failed measure), and a missing cell (an error). The en_stop bench is run on a correct stand-in and on two wrong ones, and the checks tell them apart.
- ``test_gap_against_a_second_reading`` simulates the schematic at typ and 1.08 V, writes the four outputs out and reads each gap again from the interpolated crossings in Python. The bench's figures agree within 1 ps.
- ``test_supply_current_and_edges_against_a_second_reading`` doubles the four loads on the schematic at typ. The supply current rises by 4 x 0.25 pF x 1.08 V x 1 MHz = 1.08 uA within 5 %, and the PH1 rise time agrees with a reading of the written waveform within 1 ps.
- ``test_divider_function`` simulates the generator's netlist before layout at typ with divide 0, 1 and 2 and checks the phase period (10, 20 and 40 ns at CLK 100 MHz), the phase width and the time of the first phase 1.

Fault
-----

The fault one_stage_delay (``tests/faults/one_stage_delay.patch``) sets the default stage count from four to one in the generator and in the typed-out schematic, and the build remakes the layout and both netlists. ``signoff run signoff/amux4.toml --only faults`` at commit 08a8e10 caught it through spec:phase_gap: the gap fell to 0.160 ns at ff_cold and 1.32 V, and 16 of the 22 corner and supply cases fell below 0.3 ns (0.160 ns to 0.416 ns in all).

Not covered
-----------

- Mismatch of the delay chain is not simulated here. The gap_yield row of amux4 will run it at the switch gates.
- ``divide`` 0 and 2 were simulated only before layout at typ. Their layouts (divide 0 with two pairs, divide 2 with one pair) pass DRC and LVS in ``make sizes``, and only the default (divide 1, four pairs) is signed off.
- The datasheet of the cell is not generated yet (``lonbar:view:nonoverlap.datasheet``).
