amux4
=====

amux4 is a clocked 4:1 sampling multiplexer. During phase 1 the selected channel connects its pad to OUT, and during phase 2 every channel is open and OUT holds its sample. ``blocks.amux()`` assembles it from the signed-off cells: four apad, four tchannel, the control (select), the phase generator (nonoverlap) and the mid-supply reference (vcm_ref). The rules below bind the parts whose rows are not run yet, and each stays on the pending list as a ``lonbar:miss`` row until a bench or row runs it.

Floor plan
----------

.. image:: amux4_floorplan.png
   :alt: amux4 layout, pads along the top, channels below them, the control row, and vcm_ref at the bottom

The picture is drawn from the built GDS by ``study/amux4_picture.py`` (at commit c685fcf). The block is 401.1 by 295.0 um. The four pads stand in a row along the top edge at a pitch of 88 um, and each channel sits 4 um into its pad's column just below it. Below the channels lies the control channel, a set of Metal4 tracks with Metal3 risers, and below it the control row, nonoverlap and select side by side and mirrored, so that their pins face the channels. vcm_ref is at the bottom, mirrored in the same way, with its capacitors at the far edge.

- IN k leaves its pad's CORE on Metal3, crosses to the channel's input rail on a Metal4 jog 1.5 um above the channels and drops onto the rail. The pad sits straight above its channel, with the jog as the only bend.
- OUT is one Metal5 bus 7 um above the channels, reached from every channel's output rail by a Metal3 riser, and it ends at the right edge as the port. The VCM bus runs on Metal5 at 4 um, and a Metal5 line 8 um left of the pad row takes it down to vcm_ref.
- The control channel has one track for each net. A riser from a channel pin and a drop to a control-row pin that share an x would overlap, so the track order is found from those pairs (``amux.tracks``). Every one of the 16 channel control nets (S_k, SB_k, H_k and HB_k) is 148.43 um long along its centre line, the longest of them, and the shorter ones reach that length with a stub at the end of their track. The pair skew of the extracted block is not measured yet.
- SEL1, SEL0, EN, CLK and the four phases leave at the left edge on their Metal4 tracks.
- VSS runs on TopMetal1 and VDD on TopMetal2, in a top band between the channels and the pads, a bottom band over vcm_ref and lanes between the channels and at the edges. Each cell's Metal2 rails reach them through stacks on landings beyond the rail ends (section Supply resistance).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - metal
     - place
   * - IN0 to IN3
     - TopMetal2
     - pad openings
   * - OUT
     - Metal5
     - right edge
   * - VCM
     - Metal5
     - left edge, the line down to vcm_ref
   * - SEL1, SEL0, EN, CLK, PH1, PH1B, PH2, PH2B
     - Metal4
     - left edge
   * - VDD, VSS
     - TopMetal2, TopMetal1
     - 4 um squares in the middle of the top band

The cells keep their own shapes, and amux4 is flat. Their pin labels are taken off, and the block names the nets that a testbench sets or probes with text on the metal's text purpose, which the extraction keeps as net names: S_k, SB_k, H_k, HB_k and CORE k on the control and IN routes, and MID k on each channel's middle-node track. Each channel's gate nets are named GO k, GOB k, GI k, GIB k, GS k and GSB k on its gate rails, and every inner net that select and nonoverlap route on a track is named with the prefix sel\_ or clk\_ (sel_l1 and sel_l1b for the latched SEL1, sel_le for the latched EN, clk_f0_q and clk_f0_qb for the divider, clk_p1 and clk_p2 for the NOR latch). The generators keep where these nets run (``Drawn.nets``) without drawing anything for it, and a layer-by-layer XOR of the eight signed-off cells against the start of this work was empty. signoff's extraction names the nets after the schematic's hierarchy (xsel_l1, xch0_go), so the benches can reach them either way.

Supply resistance
~~~~~~~~~~~~~~~~~

Every cell's Metal2 rail (vcm_ref's pin) ends on its own landing, 0.4 um beyond the cell, and a stack takes it from there to the top metal of its net: TopMetal1 for VSS, TopMetal2 for VDD.

- The landing holds three by three arrays of Via2, Via3 and Via4 (0.19 um cuts at 0.22 um), 5 by 5 arrays on a 6.35 um square and 4 by 7 beside the pads. The arrays stand 0.30 um apart, because the deck merges cuts up to 0.29 um apart (Vn.b1) into one array before it checks V2.b1 to V4.b1, and only arrays further apart are checked each on its own.
- TopVia1 fills the landing less 0.1 um (TV1.c), under TopMetal1 0.42 um wider (TV1.d). For VDD that TopMetal1 is an island whose TopVia2 (0.5 um inside, TV2.c) go up to TopMetal2, and VSS TopMetal1 keeps 1.64 um (TM1.b) from every island.
- A channel's landings lie to its right, VDD below VSS. A pad's VDD landing lies in the gap to its right, and its VSS landing lies to its left and reaches down into the top band. nonoverlap lands at its left end, select at its right end, and vcm_ref's two pins land above them in the band over vcm_ref.

VSS runs on TopMetal1 in a top band 19.4 um wide between the channels and the pads, a bottom band over vcm_ref, a lane in every space between channels and at the right edge, and a lane left of nonoverlap. VDD runs on TopMetal2 in the same bands, a column left of nonoverlap and channel 0, and a lane in every space between channels and at the right edge. The lanes above nonoverlap and select stop at the control row, and no top metal runs over a channel, a pad or a control cell. The VDD and VSS pins are 4 um squares in the middle of the top band. The top band lies over the IN jogs and the VCM and OUT buses, so the extracted block's coupling to the supplies differs from the one in the runs named under On-resistance and Isolation and leakage. The CI run at commit 6e41f32 ran them on this grid. Ron came out as in its table to the printed digits, and isolation moved by at most 0.2 dB (section Isolation and leakage).

The hand sum (``lonbar.supply``) takes its values from the extract section of the kit's Magic technology file, typical variant:

.. list-table:: Magic's extraction values
   :header-rows: 1

   * - layer
     - value
   * - Metal2 to Metal5
     - 88 mOhm a square
   * - TopMetal1, TopMetal2
     - 18 mOhm, 11 mOhm a square
   * - Via1 to Via4
     - 9 Ohm a cut
   * - TopVia1, TopVia2
     - 2.2 Ohm, 1.1 Ohm a cut

For each rail end the generator records the path as drawn. It starts 0.2 um inside the rail end, with the Metal2 to the landing at the rail's width. Then comes the stack, whose cuts of one layer are in parallel and whose layers are in series. Last are the top-metal runs across to a lane, along the lane to the middle line of the top band and along that line to the pin. Each run counts as the sheet value times its length over its width, over its whole box. A 5 by 5 landing has 225 cuts a layer, 0.04 Ohm a layer, and with 49 TopVia1 and 9 TopVia2 the stack is 0.165 Ohm for VSS and 0.287 Ohm for VDD. ``tests/test_rails.py`` checks that every run lies on drawn metal and that every stack's cuts are in the layout.

``study/amux4_rails.py`` takes Recog.diode out of the block, extracts it with Magic's resistance extraction in the same steps as signoff and solves the resistance from each pin to every rail end. Magic keeps a node only where its network branches, so the study reads each rail end at the lowest of the nodes on its neck (adding the Metal2 from the end to the node by hand) and on its rail up to 2 um back. Where a rail has a Via1, Magic gives a Metal1 and a Metal2 node at the same place, and the lowest is the Metal2 one. vcm_ref's pins have no node of their own, because Magic merges each into one resistor from the landing down to the first device inside vcm_ref. The study's copy of the block therefore carries a small nmos on each pin's neck, whose source reaches the neck through one Via1 and which carries no current.

.. list-table:: Pin to rail end by cell kind (study run at commit a0d2128)
   :header-rows: 1

   * - rail ends
     - hand sum
     - study
   * - pads, 8
     - 0.248 to 0.420 Ohm
     - 0.274 to 0.428 Ohm
   * - channels, 8
     - 0.334 to 0.497 Ohm
     - 0.407 to 0.568 Ohm
   * - nonoverlap and select, 4
     - 0.506 to 0.552 Ohm
     - 0.542 to 0.792 Ohm
   * - vcm_ref VDD and VSS
     - 0.467 and 0.510 Ohm
     - 0.473 and 0.455 Ohm

Every rail end is below 1 Ohm both ways, so ``test_supply_grid_below_one_ohm`` is a plain test and the rail_resistance row has left the pending list. The study reads select 1.84 um back from its rail ends, where the first Via1 is, and that much 0.6 um rail adds 0.27 Ohm by hand: 0.78 Ohm and 0.82 Ohm by hand against 0.792 Ohm (VDD) and 0.768 Ohm (VSS). It reads the channels 0.6 um back along their 0.8 um rails, 0.07 Ohm by hand. Elsewhere the two differ by -0.06 to +0.03 Ohm. Magic also sees the spreading in the landings and bands, which the hand sum leaves out.

The figures of the first grid (10 Ohm to the channels) were not what Magic gives for the via arrays. Its thin vias drew a 1.0 um square, which holds two by two cuts of 0.19 um at 0.22 um, 2.25 Ohm a layer, and its study read the node nearest each rail end, often a Metal1 node one 9 Ohm Via1 below the Metal2 rail. At commit d5f03dd channel 0's VDD read 10.16 Ohm at that node and 8.56 Ohm at the Metal2 node 0.6 um back, against 8.5 Ohm by hand for the same path (4 cuts of each thin via, 8 TopVia1 and 2 TopVia2). We have not tried the landing filled with cuts at 0.29 um that once ended Magic with signal 11.

At commit a0d2128 signoff passes amux4 in drc, lvs and lef, and pex was not run. The own checks measure LU.b at 5.500 um and the closest wide-metal margin at +0.020 um (M2.e, inside a channel). Magic's resistance extraction ends with signal 11 on every dantenna device; a cut of the pad that holds only the Activ and Recog.diode of one diode stripe does it. amux4 is therefore extracted with coupling capacitance only, as apad is, and ``lonbar:tool:amux4_rc`` holds the place of its wire resistance on the pending list. The same extraction with Recog.diode taken out of the GDS finishes in under a minute.

On-resistance
-------------

The ron bench of the row ron (``xschem/tb_amux4_ron.sch``, typed out by ``xschem/amux4_tb_sch.py``) holds the extracted block in phase 1 with CLK stopped low and EN high, and measures each channel in turn. IN k is swept from 0.1 V to 1.0 V through its pad, with the other inputs at 0.55 V, while 10 uA is drawn from OUT and then driven into it. Ron is the drop from IN k to OUT over 10 uA, so the pad's rppd is inside it, and the figure is the largest over inputs, both directions and the four channels. The sweep takes 50 mV steps and then 10 mV steps over 0.05 V on either side of the coarse peak. It prints ron_max_ohm, ron_pass (1 at or below 2000 Ohm), the channel and input of the largest value and each channel's own figure.

The row names IN k to OUT, and IN k is the pad opening, so the source sits on the pad side of the rppd and the rppd is part of Ron. A signal source at the pin sees the rppd in series with the switches, and the switch study sized the channel for 1.8 kOhm with the rppd in it. The rppd gives 177 Ohm at typ and 192 Ohm at ss_cold.

The plan sets the latch states by .ic, but ngspice does not hold .ic in a DC analysis, and a .nodeset on every bistable net of select and nonoverlap still let the operating point fall into phase 2. The bench therefore ties every bistable net (the divider's six NAND outputs and the three select latches with their complements) through 1 kOhm to the rail of its held level. In the held state no current flows in these resistors, and a wrong state is pulled over. ``amux.held_state(k)`` gives the levels by stepping the gate lists through EN low, EN high and one CLK pulse, and the control text switches the select latch's resistors between the rails from one channel to the next.

With ngspice's default tolerances the drop read up to 4 % off at typ, because a relative tolerance of 1e-3 allows about 0.7 mV on OUT against a drop of about 9 mV, and sweeps of 10 mV and 50 mV disagreed by that much at the same inputs. The bench runs with a relative tolerance of 1e-5, which agrees within 0.01 % with 1e-6 at typ (902.57 Ohm in both). 1e-6 did not converge at ss_cold.

.. list-table:: Ron of the extracted amux4 at 1.08 V (commit f059238, and the same in the CI run at commit 6e41f32, coupling capacitance only)
   :header-rows: 1

   * - corner
     - ron_max_ohm
     - input
   * - typ
     - 902.6
     - 0.68 V
   * - tt_cold, tt_hot
     - 985.4, 814.3
     - 0.64 V, 0.71 V
   * - ss_cold, ss_hot
     - 1634, 1060.8
     - 0.62 V, 0.66 V
   * - ff_cold, ff_hot
     - 696.1, 655.9
     - 0.69 V, 0.75 V
   * - sf_cold, sf_hot
     - 992.5, 810.9
     - 0.62 V, 0.67 V
   * - fs_cold, fs_hot
     - 970.5, 815.8
     - 0.68 V, 0.73 V

Every corner is below 2000 Ohm, and the four channels agree to the printed digits. The worst is 1634 Ohm at ss_cold, a margin of 366 Ohm. The block's extraction carries no wire resistance (``lonbar:tool:amux4_rc``), so the figures lack the channel's own wiring and the routes:

- Channel 0's path taken apart at typ and 0.68 V, tchannel extracted with coupling capacitance only and the kit's rppd, reads 902.53 Ohm against the bench's 902.57 Ohm, so the bench reads the channel and the rppd and nothing else (177.2 Ohm of it is the rppd).
- The same path with tchannel extracted with wire resistance reads 937.9 Ohm, 35 Ohm more, and at ss_cold 1662 Ohm, the switch study's figure.
- The IN route (a 0.7 um Metal3 and Metal4 jog with two by two Via3 at each end) and the OUT riser (two by two Via3 and Via4) add a few ohms by the kit's sheet and via values, which no extraction here measures.

Halving the nmos widths of the channel's l = 0.35 um devices, with the finger count kept, raises Ron at ss_cold from 1662 Ohm to 2367 Ohm on the channel with its rppd. The fault halved_switch_nmos (``tests/faults/halved_switch_nmos.patch``) halves every tgate nmos in the generator and so in the typed-out schematics, and it fails the channel_ron row (section Channel rows). On the block it was run once, outside CI, against the ron bench (section Channel rows, Faults).

The ron row runs in CI at 11 corners. A run took 41 to 59 core-seconds in the CI run at commit 875ae10, 555 in all, and 45 to 78 at ddcf7d5, against a ceiling of 40 (section Bench cost). The yield rows read their own bench, ron_mc, and stay on the pending list until it exists.

The row in its CI form (``signoff sim`` at commit 324ea6d) gave the figures of the table above to the printed digits.

Isolation and leakage
---------------------

Both benches hold the extracted block with EN low and CLK stopped. EN low sets the divider to phase 2, where the select latch is transparent and takes EN low, so every channel is open and the operating point needs no held nets.

The iso bench (row isolation) puts 1 pF on OUT and nothing else, drives IN k with 1 V of AC at 1 MHz on a DC level of 0.1 V, 0.55 V and 1.0 V with the other inputs at 0.55 V, and prints the smallest -20 log10 of v(OUT)/v(IN k) over channels and levels. The leak bench (stretch row off_leakage) holds OUT at 0.1 V with IN k at 1.0 V and then the other way round, the other inputs at 0.55 V, and prints the largest current out of OUT. All four channels hang on OUT, so the current is the whole block's, with channel k at the far end.

.. list-table:: Isolation and leakage of the extracted amux4 (CI run at commit 6e41f32, coupling capacitance only)
   :header-rows: 1

   * - figure
     - 1.08 V
     - 1.32 V
   * - isolation_db, smallest corner
     - 72.8 (ff_hot)
     - 72.0 (ff_hot)
   * - isolation_db, other corners
     - 77.2 (fs_hot) to 82.1
     - 76.6 (fs_hot) to 82.2
   * - leak_max_na, ff_hot
     - 128.2
     - 168.4
   * - leak_max_na, other hot corners
     - 25.6 (ss_hot) to 77.3 (fs_hot)
     - 32.4 (ss_hot) to 100.5 (fs_hot)

The isolation row holds at every corner and both supplies with at least 32.0 dB to spare, always at the 0.1 V level. The off_leakage stretch row is missed by two orders of magnitude, as the switch study foresaw for switches of this size at 125 C. The tchannel alone leaked 32 nA from OUT at ff_hot, and four of them on OUT give about four times that. The figure is printed on every run as a missed stretch row.

Channel rows
------------

Two binding rows hold one extracted tchannel behind the kit's rppd of the pad (w 2 um, l 1.1 um), the part of the path that the Ron and dummy faults change. signoff's faults check gives each fault one core and runs its row at every point in turn, so a fault that failed the block's injection row would take about an hour there. Both benches are typed out by ``xschem/channel_tb_sch.py`` and take tchannel as signoff extracts it, with wire resistance.

- channel_ron holds S and H by sources and sweeps the input as the ron bench does on the block: 10 uA drawn from OUT and then driven into it, the source from 0.1 V to 1.0 V in 50 mV steps, and 10 mV steps over 50 mV on either side of the coarse peak. Ron is taken from the source side of the rppd, as in the ron row.
- channel_inj opens the channel three times in one transient, with the input at 0.1 V, 0.55 V and 1.0 V, 1 pF on OUT and VDD at 1.32 V. S and SB switch together with 100 ps edges and H and HB follow 0.5 ns later, as in the switch study, with no skew. The step is OUT 5 ns after the series gates are off (the later of the nmos gates below 10 % and the pmos gates above 90 % of VDD) less the input level. step_max_mv is the largest magnitude of the three, and step_signed_mv keeps its sign.

Between openings channel_inj closes the channel again (shunt first), moves the source to the next level and ties OUT to the source through an ideal switch for 1.3 ns. Every opening therefore starts with OUT at its level without settling 1 pF through Ron, and start_max_mv prints how far OUT was from the level as the opening began (at most 0.034 mV, at ff_hot). The other three channels of the block are left out, which makes the step larger (below).

.. list-table:: Channel rows on the extracted tchannel (signoff sim at commit 324ea6d; channel_inj at 1.32 V)
   :header-rows: 1

   * - corner
     - channel_ron (Ohm, input)
     - step at 0.1, 0.55 and 1.0 V (mV)
     - shunt gap (ns)
   * - typ
     - 938.2 (0.69 V)
     - +0.862, +0.640, +0.574
     - 0.344
   * - tt_cold, tt_hot
     - 1021.3 (0.66 V), 848.8 (0.71 V)
     - +0.819, +0.632, +0.599; +0.798, +0.595, +0.510
     - 0.352, 0.330
   * - ss_cold, ss_hot
     - 1664.9 (0.62 V), 1093.0 (0.66 V)
     - +0.876, +0.629, +0.501; +0.829, +0.596, +0.475
     - 0.332, 0.306
   * - ff_cold, ff_hot
     - 735.5 (0.70 V), 689.0 (0.76 V)
     - +0.454, +0.555, +0.621; +0.595, +0.509, +0.402
     - 0.370, 0.352
   * - sf_cold, sf_hot
     - 1027.5 (0.64 V), 845.7 (0.68 V)
     - +0.220, +0.421, +0.460; +0.378, +0.436, +0.347
     - 0.351, 0.330
   * - fs_cold, fs_hot
     - 1006.5 (0.68 V), 848.9 (0.74 V)
     - +1.285, +0.833, +0.658; +1.174, +0.720, +0.545
     - 0.350, 0.328

Both rows hold at every corner. Ron is worst at ss_cold, 1664.9 Ohm against 2000 Ohm, and the 50 mV grid of the tchannel_ron development bench reads 1662.4 Ohm there at 0.60 V. The step is worst at fs_cold and 0.1 V, +1.285 mV against 2 mV. The shunt gap is the time from the series gates off to the shunt's gates at 10 % of their swing, with the pins' edges 0.5 ns apart.

Accuracy and cost
~~~~~~~~~~~~~~~~~

channel_inj runs with KLU, a largest step of 50 ps and trtol=1. At typ and 1.32 V that read 0.8624, 0.6397 and 0.5740 mV against 0.8615, 0.6300 and 0.5740 mV with 2 ps steps, within 0.01 mV at every level. 100 ps at trtol=1 read 0.024 mV off at 0.1 V, and 20 ps at the default trtol 0.054 mV off, so 50 ps is the largest step that holds 0.02 mV. At fs_cold, the worst corner, 5 ps steps at the default trtol read 1.3037 mV against the bench's 1.2850 mV. channel_ron runs at a relative tolerance of 1e-5, as the ron bench does.

The ngspice runs of the same signoff sim were timed again on one thread in their own run folders (CPU time, user and system):

- channel_ron 2.2 to 3.9 core-seconds a run, against a ceiling of 10,
- channel_inj 8.6 to 9.7 core-seconds a run, against a ceiling of 30.

signoff extracts tchannel with resistance once for both, in about 5 seconds.

Idle channels
~~~~~~~~~~~~~

On the block three open channels hang on OUT with their junctions and dummies. The development bench channel_inj_idle adds them, each behind its own rppd at 0.55 V with S low and H high. With KLU this deck had not finished after 13 minutes at typ (nor after 7 minutes at the default trtol), so it runs with ngspice's default solver, which gives channel_inj's figures to the printed digits (0.8624, 0.6397 and 0.5740 mV at typ, 17 core-seconds). At typ and 1.32 V the idle channels lower the step from 0.862, 0.640 and 0.574 mV to 0.756, 0.523 and 0.475 mV, by 0.10 mV to 0.12 mV (12 % to 18 %), in 102 core-seconds. At fs_cold, the row's worst corner, they lower it from 1.285, 0.833 and 0.658 mV to 1.162, 0.698 and 0.544 mV, by 0.11 mV to 0.14 mV, in 97 core-seconds. The row without them therefore reads high, on the safe side.

Faults
~~~~~~

Each design fault was checked first on the extracted netlist at every corner of its row, by ``signoff sim`` on a patched copy (commit 324ea6d), and once against the block's own row outside CI:

.. list-table:: Design faults on the channel rows and on the block
   :header-rows: 1

   * - fault
     - channel row
     - block
   * - halved_switch_nmos
     - channel_ron 2367.2 Ohm at ss_cold (0.55 V), the only corner above 2000 Ohm; 868.1 to 1472.0 Ohm elsewhere
     - ron 2335.4 Ohm at ss_cold on every channel; gap and injection met at ff_cold and ff_hot, 1.32 V (section Faults on the block rows)
   * - deleted_dummies
     - channel_injection +20.8 mV (ss_cold) to +30.5 mV (ff_hot), every corner above 2 mV
     - decode_inj at 1.32 V: -15.6, -2.4 and +22.3 mV at fs_cold, -14.7, -0.7 and +25.1 mV at typ; injection +25.93 mV at ff_cold and +29.55 mV at ff_hot, 1.32 V (section Faults on the block rows)

deleted_dummies was first run against the landed decode_inj bench, which opens an extracted channel through the extracted select cell and nonoverlap, at the corner where channel_inj is worst and at typ, and later against the block's own injection row. halved_switch_nmos breaks channel_ron at ss_cold alone, 367 Ohm above the limit, so that fault rests on one corner of the row.

Gap
---

The gap bench (``xschem/tb_amux4_gap.sch``, typed out by ``xschem/amux4_timing_tb_sch.py``) runs the extracted block with CLK running, 0.25 pF on every phase output, 1 pF on OUT and every input at 0.55 V. EN rises in phase 2 at 0.2 ns, and from 0.6 ns every CLK rising edge starts the other phase, with 2.5 ns phases and 50 ps edges. SEL steps in the middle of each phase 1 and is taken in the phase 2 after it, so channel k closes in the phase 1 of edge 2k and opens at edge 2k + 1, and each of its gates switches once each way. A gate counts as off with the nmos gate below 10 % and the pmos gate above 90 % of VDD, and as on past the other threshold.

- At every channel the close gap runs from the shunt's later gate off (GS, GSB) to the earliest series gate on (GO, GOB, GI, GIB), and the open gap from the latest series gate off to the shunt's earlier gate on.
- At the phase outputs the four transitions each way run from the later of PH2 and PH2B off to the earlier of PH1 and PH1B on, and the other way round.
- A second run takes EN down once inside the chain delay of the first phase 1, with a 100 ps edge centred 0.13 ns before PH1 passed 10 % in the first run. The nonoverlap runt study found the smallest gap after a runt with EN 0.141 ns before that crossing (ff_cold, 1.32 V), and its other points lie 0.135 ns to 0.357 ns before it, so phase 1 starts at every one of its points. Phase 1 and channel 0's series gates may then start or not, so the run reads the last moment each net was on from the vectors, and a pair that never turned on reads 1000 ns. runt_started, runt_gate_moved and runt_ph1_peak say what happened.

gap_min_ns is the smallest of all of them, and the bench prints every figure in one line, so that a figure that could not be measured fails the run.

The phases are as short as the chain allows. At ss_hot and 1.08 V, the slowest point, CLK to PH1 at 10 % takes 2.34 ns and CLK to the first series gate on 2.87 ns, and the run goes on 3 ns past the last edge, where channel 3's shunt closes 2.67 ns after it. The run is 21.1 ns at a largest step of 30 ps with KLU. At ff_hot and 1.32 V, 5 ps steps read gap_min_ns 3.4 ps higher (0.5561 ns against 0.5527 ns) and no single gap more than 9.4 ps off (development runs on the deck of commit 5497cbb). Other step controls are compared under Bench cost. A run took 40.8 to 52.3 core-seconds in the CI run at commit 875ae10, against a ceiling of 60.

.. list-table:: Gap of the extracted amux4 in ns: gap_min_ns (switch gates, phase outputs, after the runt at the phases, after the runt at channel 0's gates), CI run at commit ddcf7d5
   :header-rows: 1

   * - corner
     - 1.08 V
     - 1.32 V
   * - typ
     - 0.878 (0.893, 0.884, 0.878, 0.938)
     - 0.598 (0.606, 0.598, 0.601, not moved)
   * - tt_cold
     - 0.839 (0.841, 0.842, 0.839, 0.896)
     - 0.546 (0.556, 0.546, 0.554, not moved)
   * - tt_hot
     - 0.931 (0.941, 0.934, 0.931, 1.009)
     - 0.669 (0.677, 0.669, 0.672, not moved)
   * - ss_cold
     - 1.069 (1.081, 1.074, 1.069, 1.122)
     - 0.658 (0.670, 0.664, 0.658, 0.731)
   * - ss_hot
     - 1.170 (1.189, 1.175, 1.170, 1.236)
     - 0.799 (0.812, 0.801, 0.799, 0.871)
   * - ff_cold
     - 0.661 (0.661, 0.661, 0.661, 0.849)
     - 0.445 (0.455, 0.445, 0.453, not moved)
   * - ff_hot
     - 0.748 (0.757, 0.748, 0.751, not moved)
     - 0.553 (0.563, 0.553, 0.560, not moved)
   * - sf_cold
     - 0.797 (0.802, 0.805, 0.797, 0.855)
     - 0.524 (0.540, 0.524, 0.533, not moved)
   * - sf_hot
     - 0.890 (0.899, 0.893, 0.890, 0.966)
     - 0.644 (0.646, 0.644, 0.647, not moved)
   * - fs_cold
     - 0.880 (0.888, 0.880, 0.880, 0.938)
     - 0.563 (0.575, 0.563, 0.566, not moved)
   * - fs_hot
     - 0.973 (0.988, 0.980, 0.973, 1.051)
     - 0.696 (0.703, 0.696, 0.698, not moved)

The row holds at all 22 points. The smallest gap is 0.445 ns at ff_cold and 1.32 V, at the phase outputs, a margin of 0.145 ns. The smallest at a switch gate is 0.455 ns at the same point, so every switch gate holds 0.3 ns and the channel's drivers no longer need a pending row of their own. At every point the smallest gate gap lies within -3 ps to +16 ps of the smallest phase gap. In the runt run phase 1 starts at every point. At twelve points (every corner at 1.08 V but ff_hot, and ss_cold and ss_hot at 1.32 V) channel 0's series gates close and open again, and the shunt is back at least 0.731 ns after them (ss_cold, 1.32 V). At the other ten, where the chain is faster, so that 0.13 ns before the crossing lies further into it, phase 1 peaks at 0.58 VDD (ff_cold, 1.32 V) to 0.98 VDD, the series gates do not move, and phase 2 returns at least 0.453 ns after phase 1 is off (ff_cold, 1.32 V).

``study/gap_by_hand.py`` runs the gap deck of that CI run at ff_cold and 1.32 V again with the main run's waveforms written out, and finds channel 0's close and open gaps and the first gaps each way at the phase outputs with a crossing search of its own. It read 0.49279, 0.45850, 0.45180 and 0.44714 ns, the printed figures to 0.01 ps, so the bench takes the edges, thresholds and senses that the row names. ``tests/test_gap_by_hand.py`` holds the search to hand-worked ramps.

Injection
---------

The inj bench (``xschem/tb_amux4_inj.sch``, typed out by the same script) opens every channel at 0.1 V, 0.55 V and 1.0 V through its pad, with 1 pF on OUT, 0.25 pF on every phase output and the other inputs at 0.55 V. Each of the twelve openings is its own short run from an operating point in phase 1 with channel k closed, CLK stopped low and EN high. The bistable nets are held there by the 1 kOhm keepers of the ron bench, each through a switch that opens 20 ps into the run, so OUT starts at the level (the closed channel carries no current in DC), and a CLK edge at 0.1 ns ends phase 1. The step is read as the channel rows read it: OUT 5 ns after the series gates are off, less the level. The bench prints step_max_mv (the largest magnitude), step_signed_mv, the channel and level where it is found, each of the twelve steps, SB after S at half VDD on the select cell's pins for each opening, and start_max_mv, how far OUT was from its level as an opening began.

Each run lasts 8 ns. The read falls at most 6.6 ns in (ss_hot, 1.08 V), where the series gates are off 1.6 ns after the start. The runs take a largest step of 200 ps with trtol=2.

- Development runs on the deck as first committed (81af4dd) chose 200 ps at trtol=1: against 10 ps steps at trtol=1 it read step_max_mv within 0.004 mV at ss_hot and 1.08 V and within 0.001 mV at fs_cold and 1.32 V, in half the time, where 50 ps at the default trtol read 0.03 mV off.
- At ff_hot and 1.32 V, the row's worst point, 10 ps steps at trtol=1 read 1.3309 mV, against 1.3271 mV at 200 ps and trtol=1, with no step more than 0.005 mV and no skew more than 0.18 ps off (development run at commit 6e41f32, 266 core-seconds).
- In the CI run at commit eed0dab the runs at trtol=1 took 134.9 to 189.3 core-seconds, two of them over the ceiling of 180, where the CI run at ddcf7d5 had taken 111.2 to 157.6. trtol=2 took 121 against 137 core-seconds at ff_hot and 137 against 148 at ss_cold, both at 1.32 V (development runs at commit eed0dab).
- Over the 22 points trtol=2 moves no step more than 0.035 mV from trtol=1 (fs_cold, 1.32 V). The printed skew moves by up to 2.3 ps (ss_cold, 1.32 V), because it is read between time points. decode_inj's skew at typ and 1.32 V read 11.8 ps at 20 ps steps and 9.2 ps at 5 ps steps in the runs below.

The 22 runs at trtol=2 took 97.5 to 132.3 core-seconds with eight runs at a time (``signoff sim`` of the table below) and 119.5 to 147.4 in the CI run at commit 875ae10, with the same figures, against a ceiling of 180.

.. list-table:: Largest injection step of the extracted amux4 in mV, with the channel and level where it is found and the smallest of the twelve signed steps, ``signoff sim`` at trtol=2, as committed with this table
   :header-rows: 1

   * - corner
     - 1.08 V
     - 1.32 V
   * - typ
     - +0.562 (channel 3, 0.1 V); smallest +0.095
     - +0.651 (channel 3, 0.1 V); smallest +0.233
   * - tt_cold
     - +0.528 (channel 2, 0.1 V); smallest +0.129
     - +0.619 (channel 3, 0.1 V); smallest +0.233
   * - tt_hot
     - +0.776 (channel 2, 0.1 V); smallest +0.055
     - +0.941 (channel 3, 0.1 V); smallest +0.242
   * - ss_cold
     - +0.485 (channel 3, 0.1 V); smallest +0.092
     - +0.598 (channel 3, 0.1 V); smallest +0.196
   * - ss_hot
     - +0.686 (channel 3, 0.1 V); smallest +0.058
     - +0.820 (channel 3, 0.1 V); smallest +0.236
   * - ff_cold
     - +0.524 (channel 2, 0.1 V); smallest +0.142
     - +0.664 (channel 3, 0.1 V); smallest +0.265
   * - ff_hot
     - +1.038 (channel 3, 0.1 V); smallest -0.025
     - +1.324 (channel 3, 0.1 V); smallest +0.205
   * - sf_cold
     - +0.637 (channel 3, 0.1 V); smallest +0.133
     - +0.701 (channel 3, 0.1 V); smallest +0.262
   * - sf_hot
     - +0.841 (channel 3, 0.1 V); smallest +0.078
     - +0.995 (channel 3, 0.1 V); smallest +0.285
   * - fs_cold
     - +0.430 (channel 0, 0.1 V); smallest +0.089
     - +0.479 (channel 0, 0.1 V); smallest +0.211
   * - fs_hot
     - +0.785 (channel 2, 0.1 V); smallest +0.018
     - +0.966 (channel 3, 0.1 V); smallest +0.185

The row holds at all 22 points. The largest step is +1.324 mV at ff_hot and 1.32 V, channel 3 at 0.1 V, a margin of 0.676 mV. Every step is positive except -0.025 mV (ff_hot, 1.08 V, channel 1 at 1.0 V), and the largest is always at 0.1 V. At ff_hot and 1.32 V channels 2 and 3 read 0.10 mV to 0.12 mV more than channels 0 and 1 (1.311 and 1.324 mV against 1.209 and 1.203 mV), and their SB follows S by up to 9 ps less on the select cell's pins, and the step grows as that delay shrinks (section Skew window). SB follows S by -3.1 ps (sf_hot, 1.08 V, channel 3) to +21.0 ps (fs_cold, 1.08 V, channel 1), inside the skew window of section Skew window. OUT was at most 0.074 mV from its level as an opening began (ff_hot, 1.08 V), where the keepers let go of the latches. That offset is inside the read step, and the bench prints it without a limit.

The block's figures differ from channel_inj's (section Channel rows) in both directions: +1.324 mV against +0.595 mV at ff_hot and 1.32 V, and +0.479 mV against +1.285 mV at fs_cold and 1.32 V. channel_inj drives S and H from sources without skew on the tchannel extracted with wire resistance, while the block's channels take the select cell's skew (+10.7 ps to +13.0 ps at fs_cold, +2.5 ps to +5.1 ps at ff_hot, both at 1.32 V) and carry no wire resistance.

At typ and 1.32 V the landed decode_inj bench (section Decode injection) reads +0.076, +0.352 and +0.256 mV at 0.1 V, 0.55 V and 1.0 V, against +0.579, +0.472 and +0.267 mV on the block's channel 0. We ran decode_inj again with one thing changed at a time (development runs at commit 6e41f32):

- Its step control (200 ps at trtol=1 as in inj, or 5 ps) moved the steps by at most 0.06 mV, and a 30 ns phase 1 by at most 0.008 mV.
- The tchannel extracted with coupling capacitance only, as in the block, gave +0.371, +0.464 and +0.301 mV, and with select and nonoverlap extracted the same way +0.517, +0.463 and +0.259 mV.
- The block's route load on S0 and SB0, added as lumped capacitance, lowered the 0.1 V step by 0.15 mV to 0.18 mV, away from the block.

With the cells extracted as the block is and at the block's step control, decode_inj read +0.470, +0.462 and +0.269 mV, and its switch gate edges agreed with the block's within 1.5 ps (GO rises in 27.6 ps against 27.7 ps, where wire resistance gives 41.6 ps). Wire resistance is therefore most of the difference, and it lowers the step at 0.1 V. The remaining 0.11 mV at 0.1 V is not explained. The pad's ESD devices, the idle channels and the block's coupling onto OUT and the channel's nets were not tried in decode_inj, and the idle channels would lower its step further (section Channel rows).

Faults on the block rows
~~~~~~~~~~~~~~~~~~~~~~~~

Both design faults of the channel rows were run once against the gap and injection rows, outside CI, by ``signoff sim`` at ff_cold and ff_hot at 1.32 V on patched copies of commit 6e41f32 (the gap bench before its runt run took alter, which leaves its figures unchanged). LVS matched the patched block in every run.

.. list-table:: Design faults on the block rows at 1.32 V
   :header-rows: 1

   * - fault
     - gap_min_ns, ff_cold and ff_hot
     - step_max_mv, ff_cold and ff_hot
     - rows
   * - none
     - 0.4453, 0.5527
     - +0.643 (channel 3, 0.1 V), +1.327 (channel 3, 0.1 V)
     - both met
   * - halved_switch_nmos
     - 0.4471, 0.5531
     - +0.926 (channel 3, 0.1 V), +1.301 (channel 3, 0.1 V)
     - both met
   * - deleted_dummies
     - 0.4463, 0.5523
     - +25.93 (channel 1, 1.0 V), +29.55 (channel 0, 1.0 V)
     - injection missed, gap met

halved_switch_nmos halves every tgate nmos with its dummies and the shunt, so the switch charge and the dummies' charge shrink together, and the step grows only at ff_cold and 0.1 V (by 0.28 mV). It moves the gaps by at most 6 ps. Only channel_ron catches it (section Channel rows). Without dummies the step is +26 mV to +30 mV at 1.0 V and -14.8 mV to -18.0 mV at 0.1 V, so deleted_dummies misses the injection row by more than ten times at both corners, and the gaps move by at most 13 ps.

Wire resistance on the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff extracts amux4 with coupling capacitance only (``lonbar:tool:amux4_rc``), so no row sees the supply grid or any other wire. ``study/amux4_rc.py`` extracts the block with Magic's resistance extraction after taking Recog.diode out, as the rails study does, and puts the pads' antenna diodes back from signoff's netlist, where they sit between ports. It swaps the result into signoff's gap and inj decks at ff_cold and fs_hot at 1.32 V and runs three netlists: signoff's (c), the resistance extraction (rc, 12,587 wire resistors) and the same with every wire resistor shorted (short). All three hold the same 1,647 devices on the same named nets.

The resistance extraction does not keep signoff's capacitance. It spreads each labelled net's coupling capacitance over the net's pieces as capacitance to VSS and keeps the coupling capacitors as well (PH1 goes from 92.9 fF to 178.5 fF), and the 101 nets it renames lose theirs. The rc and short netlists therefore hold 6.04 pF against signoff's 3.07 pF. c against short is this capacitance, and short against rc is wire resistance alone, on the larger capacitance.

.. list-table:: Gap and injection on the three netlists at 1.32 V (study at commit 6e41f32)
   :header-rows: 1

   * - figure
     - c
     - short
     - rc
     - rc - short
   * - gap_min_ns, ff_cold
     - 0.4453
     - 0.5407
     - 0.5271
     - -0.0136
   * - gap_min_ns, fs_hot
     - 0.6956
     - 0.8430
     - 0.8299
     - -0.0131
   * - gate_min_ns, ff_cold and fs_hot
     - 0.4550, 0.7033
     - 0.5577, 0.8627
     - 0.5545, 0.8573
     - -0.0033, -0.0053
   * - step_max_mv, ff_cold
     - 0.6433 (channel 3, 0.1 V)
     - 0.5239
     - 0.6725 (channel 0, 0.1 V)
     - +0.149
   * - step_max_mv, fs_hot
     - 0.9654 (channel 2, 0.1 V)
     - 0.7932
     - 0.9979 (channel 0, 0.1 V)
     - +0.205

Both rows hold on the rc netlist at both points, with at least 0.527 ns of gap and at most 0.998 mV of step. Wire resistance takes 2 ps to 18 ps off the gaps. It moves single steps by up to 0.33 mV either way and spreads the channels: at ff_cold and 0.1 V the rc steps are 0.67, 0.46, 0.34 and 0.20 mV on channels 0 to 3, where signoff's netlist gives 0.52 to 0.64 mV. The largest step is 0.03 mV above signoff's figure at both points, 1.0 mV inside the limit, so the grid breaks neither row there. The figures are not a bound on the real block, because the extra capacitance raises the gaps by 0.1 ns to 0.15 ns and lowers the steps. A run on the rc netlist took 81 to 87 core-seconds for gap and 202 to 215 for inj, against 50 to 56 and 121 to 133 on signoff's.

Channel
-------

Each channel is the cell tchannel (switch study notes). The switch study leaves these requirements on the rest of amux4.

- The phase generator and the decode give S and H of a channel at least 0.3 ns apart at the cell's pins plus what the channel's drivers take, which before layout is 0.035 ns (ff_cold, 1.32 V) to 0.164 ns (ss_hot, 1.08 V) at S falling. The block gives it: the gap row holds at least 0.455 ns at every switch gate (section Gap).
- S and SB arrive at the cell's pins inside the skew window of section Skew window below. The select cell answers this on the extracted cells (section Control).
- S and H are never high together, including at power-up, and the shunt is closed (H high) in every state except phase 1 of the selected channel.
- vcm_ref has a source resistance of at most 100 kOhm and at least 20 pF of decoupling. Each opening takes up to 323 fC from VCM (section VCM reference).
- The apad carries an rppd of w = 2 um and l = 1.1 um (177 Ohm at typ), and its secondary protection is sized for the ESD current that so small a resistor lets through.
- The supply grid from each channel to the pads stays below about 1 Ohm; one channel draws 10 mA to 15 mA at its gate edges.

Control
-------

The cell select (``blocks.select()``) latches SEL1, SEL0 and EN while PH2 is high and drives the four pairs of each channel. With A_k the latched EN and the latched select equal to k, it gives

- S_k = A_k and PH1, and SB_k its complement, for the series tgates,
- H_k = not (A_k and PH2B), and HB_k its complement, for the shunt.

The shunt of the selected channel therefore opens when phase 2 ends and closes when phase 2 begins again, and an unselected channel keeps its shunt closed. Each latch is four NAND2 gates and an inverter, A_k is a NAND3 and an inverter, and all 63 gates sit in one row drawn by the same row generator as nonoverlap (``lonbar/blocks/row.py``). The inputs are PH1, PH2 and PH2B of nonoverlap, so the decode gates lie between the generator and the channels and their delays enter the gap.

.. list-table:: Ports of select
   :header-rows: 1

   * - port
     - layer
     - function
   * - SEL1, SEL0, EN
     - Metal3
     - channel select and enable, taken while PH2 is high
   * - PH1, PH2, PH2B
     - Metal3
     - phases from nonoverlap
   * - S0 to S3, SB0 to SB3
     - Metal3
     - series pair of each channel, S high closes
   * - H0 to H3, HB0 to HB3
     - Metal3
     - shunt pair of each channel, H high closes
   * - VDD, VSS
     - Metal2
     - rails along the row

Every figure of this section and of the two after it comes from the cells of commit 90ae2d3, which later commits did not change, extracted by signoff with wire resistance (select, tchannel, nonoverlap) or coupling capacitance (vcm_ref). They were made outside CI by ``make study-control`` in its parts: ``study/pairs.py`` at d00dc8e, ``study/control.py`` with the bench decks of d00dc8e (decode_inj, decode_en), f90ca08 (decode_skew, and skew_sweep at ff_cold, ff_hot, ss_hot, sf_cold, sf_hot and fs_cold) and 90ae2d3 (skew_sweep at 5 ps steps at typ, tt_cold, tt_hot, ss_cold and fs_hot), the vcm_ref deck of the commit that adds this text, and ``study/bench_cost.py`` at f90ca08.

Pair structure
~~~~~~~~~~~~~~

The channel's injection step moves with the skew between S and SB at its pins, and more for SB early than for SB late (section Skew window). Every pair is made from one node: x = NAND2(PH1, A_k) drives the true output through one 8/16 um inverter and the complement through a 4/8 um and an 8/16 um inverter, and a cross-coupled pair of 4/8 um inverters across the two outputs pulls their edges together. The complement is then slightly late, which is the cheap side of the window. The H pair is built the same way from NAND2(PH2B, A_k), with HB as the true output, so H comes a few ps after HB. The shunt's edges fall while the series switches are open on both sides of the gaps, and no sweep holds the H pair to a window.

The plan prefers the complement made inside the channel from one pin. We kept it in the select cell, because one node split into one and two inverters with a cross-coupled pair tracks over the corners (the complement's path has one stage more, and the cross-coupled pair takes up most of it at every corner), because the decode then keeps SB inside the window of every corner and supply on the extracted cells with at least 8 ps to spare, and because tchannel and its switch study figures stay as signed off. An inverter against an always-on tgate inside the channel was the structure that did not track in the plan's trial.

Other structures were tried before layout (``study/pairs.py``, the extracted tchannel as load, ideal latch outputs with 100 ps edges buffered as in nonoverlap, 0.1 V input). Taking S from PH1B through a NOR2 and SB from PH1 through a NAND2 (two inverters after each) left SB 46 ps to 67 ps early at typ and gave +2.4 mV and +3.3 mV. Taking S from PH1 through a NAND2 and an inverter and SB from PH1B through a NOR2 and an inverter left SB 42 ps to 62 ps late (-0.95 mV and -1.8 mV at typ), because PH1B itself lags PH1 by one inverter in nonoverlap. The split node without the cross-coupled pair left SB 38 ps to 58 ps late. The cross-coupled pair at 4/8 um brought it to 3.5 ps to 18 ps late over seven corners and both supplies, and 6/12 um overshot to 4 ps early at sf_hot.

.. list-table:: The split node with cross-coupled pairs before layout (study/pairs.py, 0.1 V input)
   :header-rows: 1

   * - corner
     - VDD (V)
     - 4/8 um pair: SB late (ps)
     - step (mV)
     - 6/12 um pair: SB late (ps)
     - step (mV)
   * - typ
     - 1.08
     - 13.05
     - 0.13
     - 4.04
     - 0.46
   * - typ
     - 1.32
     - 8.64
     - 0.09
     - 2.48
     - 0.55
   * - ff_cold
     - 1.08
     - 9.32
     - -0.05
     - 2.16
     - 0.33
   * - ff_cold
     - 1.32
     - 6.43
     - -0.11
     - 1.43
     - 0.41
   * - ss_hot
     - 1.08
     - 15.57
     - 0.24
     - 4.40
     - 0.50
   * - ss_hot
     - 1.32
     - 9.91
     - 0.21
     - 2.20
     - 0.57
   * - sf_hot
     - 1.08
     - 4.93
     - 0.25
     - -4.06
     - 0.51
   * - sf_hot
     - 1.32
     - 3.55
     - 0.26
     - -2.70
     - 0.63
   * - sf_cold
     - 1.08
     - 6.39
     - 0.01
     - -2.74
     - 0.34
   * - sf_cold
     - 1.32
     - 4.71
     - 0.00
     - -1.31
     - 0.51
   * - fs_cold
     - 1.08
     - 18.36
     - 0.05
     - 9.66
     - 0.42
   * - fs_cold
     - 1.32
     - 11.51
     - -0.06
     - 5.52
     - 0.46
   * - fs_hot
     - 1.08
     - 17.73
     - 0.24
     - 8.87
     - 0.52
   * - fs_hot
     - 1.32
     - 11.97
     - 0.22
     - 5.58
     - 0.58

Skew window
~~~~~~~~~~~

The skew_sweep bench drives the extracted tchannel with ideal S, SB, H and HB edges of 100 ps, the rppd in the source path and 1 pF on OUT, and reads the step 5 ns after the gates are off, with SB moved from 30 ps early to 30 ps late in 10 ps steps. ``study/control.py`` takes the window from it as the skew range around zero inside which the step stays within 2 mV at every level, linear between the steps, and intersects it over every corner and both supplies.

.. list-table:: Skew window from skew_sweep, and the pin skew of decode_inj
   :header-rows: 1

   * - corner
     - VDD (V)
     - steps (ps)
     - step at 0.1 V, no skew (mV)
     - SB 30 ps early (mV)
     - SB 30 ps late (mV)
     - SB early allowed (ps)
     - SB late allowed (ps)
     - SB late at the pins in decode_inj (ps)
   * - typ
     - 1.08
     - 5
     - 0.70
     - 2.61
     - -0.95
     - 17.8
     - 30.0 or more
     - 15.3
   * - typ
     - 1.32
     - 5
     - 0.86
     - 3.55
     - -1.68
     - 8.4
     - 30.0 or more
     - 11.8
   * - tt_cold
     - 1.08
     - 5
     - 0.60
     - 2.78
     - -1.09
     - 16.6
     - 30.0 or more
     - 15.9
   * - tt_cold
     - 1.32
     - 5
     - 0.79
     - 3.74
     - -2.04
     - 7.6
     - 28.8
     - 11.9
   * - tt_hot
     - 1.08
     - 5
     - 0.65
     - 2.28
     - -0.98
     - 23.7
     - 30.0 or more
     - 13.7
   * - tt_hot
     - 1.32
     - 5
     - 0.80
     - 3.17
     - -1.20
     - 11.7
     - 30.0 or more
     - 10.8
   * - ss_cold
     - 1.08
     - 5
     - 0.66
     - 2.58
     - -0.83
     - 19.2
     - 30.0 or more
     - 19.5
   * - ss_cold
     - 1.32
     - 5
     - 0.84
     - 3.77
     - -1.72
     - 8.2
     - 30.0 or more
     - 13.5
   * - ss_hot
     - 1.08
     - 20
     - 0.68
     - 2.11
     - -0.62
     - 27.5
     - 30.0 or more
     - 17.6
   * - ss_hot
     - 1.32
     - 20
     - 0.79
     - 3.12
     - -0.94
     - 12.9
     - 30.0 or more
     - 13.5
   * - ff_cold
     - 1.08
     - 20
     - 0.43
     - 2.91
     - -1.75
     - 16.2
     - 30.0 or more
     - 12.0
   * - ff_cold
     - 1.32
     - 20
     - 0.47
     - 3.98
     - -1.89
     - 8.7
     - 19.1
     - 9.7
   * - ff_hot
     - 1.08
     - 20
     - 0.51
     - 2.41
     - -1.47
     - 21.5
     - 30.0 or more
     - 10.4
   * - ff_hot
     - 1.32
     - 20
     - 0.58
     - 3.10
     - -1.43
     - 12.6
     - 30.0 or more
     - 8.1
   * - sf_cold
     - 1.08
     - 20
     - 0.10
     - 2.54
     - -1.55
     - 22.2
     - 30.0 or more
     - 9.3
   * - sf_cold
     - 1.32
     - 20
     - 0.26
     - 3.89
     - -1.84
     - 11.0
     - 30.0 or more
     - 8.1
   * - sf_hot
     - 1.08
     - 20
     - 0.32
     - 2.05
     - -1.33
     - 29.2
     - 30.0 or more
     - 6.9
   * - sf_hot
     - 1.32
     - 20
     - 0.37
     - 3.14
     - -1.37
     - 16.3
     - 30.0 or more
     - 6.5
   * - fs_cold
     - 1.08
     - 20
     - 1.06
     - 2.96
     - -1.10
     - 11.4
     - 30.0 or more
     - 22.0
   * - fs_cold
     - 1.32
     - 20
     - 1.40
     - 3.93
     - -2.02
     - 4.4
     - 29.6
     - 14.9
   * - fs_hot
     - 1.08
     - 5
     - 0.98
     - 2.41
     - -0.68
     - 18.3
     - 30.0 or more
     - 20.5
   * - fs_hot
     - 1.32
     - 5
     - 1.19
     - 3.16
     - -1.22
     - 8.1
     - 30.0 or more
     - 15.9

Over every corner and both supplies the window is SB at most 4.4 ps early (fs_cold, 1.32 V) to 19.1 ps late (ff_cold, 1.32 V). The decode's pin skew lies outside that common window at fs_cold and fs_hot at 1.08 V (22.0 ps and 20.5 ps late), where those corners' own windows reach past 30 ps, so ``study/control.py`` holds each pair to the window of its own corner and supply. Every pair is then inside with at least 8.0 ps to spare. Five corners were swept at 5 ps steps and six at 20 ps. At typ, where both were run, the steps differed by at most 0.20 mV and the window's early end by 0.19 ps.

Decode injection
~~~~~~~~~~~~~~~~

The decode_inj bench closes one extracted tchannel from the extracted select cell and nonoverlap, with 0.25 pF on every phase output, the rppd in the source path, 1 pF on OUT preset to the input and the other pairs of the select cell unloaded. EN rises in phase 2, the first CLK edge starts phase 1, and the channel opens at the second edge, 10 ns later. The step is read 5 ns after the channel's gates are off, at 0.1 V, 0.55 V and 1.0 V. The bench runs at 20 ps steps, which read 0.02 mV off 5 ps steps at typ and 1.08 V (0.151 mV against 0.131 mV) where 50 ps steps read 0.29 mV off.

.. list-table:: decode_inj on the extracted cells
   :header-rows: 1

   * - corner
     - VDD (V)
     - step at 0.1 V (mV)
     - at 0.55 V (mV)
     - at 1.0 V (mV)
     - SB after S, opening (ps)
     - SB after S, closing (ps)
     - GOB after GO (ps)
   * - typ
     - 1.08
     - 0.13
     - 0.27
     - 0.23
     - 15.3
     - 5.2
     - 1.1
   * - typ
     - 1.32
     - 0.08
     - 0.35
     - 0.26
     - 11.8
     - 4.3
     - 1.5
   * - tt_cold
     - 1.08
     - 0.00
     - 0.27
     - 0.34
     - 15.9
     - 7.2
     - 1.1
   * - tt_cold
     - 1.32
     - -0.37
     - 0.29
     - 0.37
     - 11.9
     - 5.5
     - 3.6
   * - tt_hot
     - 1.08
     - 0.25
     - 0.27
     - 0.17
     - 13.7
     - 5.2
     - 1.9
   * - tt_hot
     - 1.32
     - 0.15
     - 0.34
     - 0.28
     - 10.8
     - 4.5
     - 5.9
   * - ss_cold
     - 1.08
     - 0.02
     - 0.28
     - 0.30
     - 19.5
     - 8.2
     - 0.7
   * - ss_cold
     - 1.32
     - -0.26
     - 0.36
     - 0.32
     - 13.5
     - 5.7
     - 5.0
   * - ss_hot
     - 1.08
     - 0.25
     - 0.27
     - 0.17
     - 17.6
     - 5.7
     - 2.3
   * - ss_hot
     - 1.32
     - 0.15
     - 0.38
     - 0.29
     - 13.5
     - 4.2
     - 7.5
   * - ff_cold
     - 1.08
     - 0.01
     - 0.25
     - 0.22
     - 12.0
     - 6.7
     - 1.7
   * - ff_cold
     - 1.32
     - -0.20
     - 0.24
     - 0.19
     - 9.7
     - 4.9
     - 3.4
   * - ff_hot
     - 1.08
     - 0.25
     - 0.25
     - 0.10
     - 10.4
     - 6.6
     - 2.3
   * - ff_hot
     - 1.32
     - 0.26
     - 0.35
     - 0.24
     - 8.1
     - 5.4
     - 5.2
   * - sf_cold
     - 1.08
     - 0.03
     - 0.29
     - 0.32
     - 9.3
     - 12.8
     - 2.9
   * - sf_cold
     - 1.32
     - -0.31
     - 0.33
     - 0.44
     - 8.1
     - 7.9
     - 1.3
   * - sf_hot
     - 1.08
     - 0.28
     - 0.29
     - 0.19
     - 6.9
     - 11.2
     - 2.0
   * - sf_hot
     - 1.32
     - 0.19
     - 0.40
     - 0.36
     - 6.5
     - 9.3
     - 4.8
   * - fs_cold
     - 1.08
     - -0.03
     - 0.24
     - 0.31
     - 22.0
     - 1.6
     - 2.2
   * - fs_cold
     - 1.32
     - -0.54
     - 0.22
     - 0.28
     - 14.9
     - 2.2
     - 4.1
   * - fs_hot
     - 1.08
     - 0.21
     - 0.24
     - 0.12
     - 20.5
     - -0.2
     - 4.0
   * - fs_hot
     - 1.32
     - 0.18
     - 0.31
     - 0.16
     - 15.9
     - 0.8
     - 3.0

The largest step is -0.54 mV (fs_cold, 1.32 V, 0.1 V) against the 2 mV of the injection row, so ``lonbar:miss:control_skew`` is dropped. The injection row itself, on the extracted amux4 with its top-level routes, holds at every corner and both supplies (section Injection).

A skew of the bench was read again from its written waveform: at typ and 1.08 V with the input at 0.1 V, linear interpolation of S0 and SB0 at half VDD gives 15.33 ps, against 15.32 ps printed by the bench.

Decode skew
~~~~~~~~~~~

The decode_skew bench drives four extracted tchannels from the extracted select cell and nonoverlap, with 0.25 pF on every phase output, the inputs at 0.55 V through their rppd and 1 pF on OUT. CLK has 5 ns phases, and SEL steps in the middle of each phase 1, so each channel closes in a phase 1 of its own and every pair switches once each way. It prints the skew of every pair at the channel pins at both edges, and at the switch gates the gap from the series gates being off (nmos gate below 10 % and pmos gate above 90 % of VDD, the later) to the shunt gates starting (the earlier of the two crossings), and back. The run takes 20 ps steps, which moved the pin skew of decode_inj by 2.1 ps at typ against 5 ps steps. Each S pair is held to the window of its own corner and supply.

.. list-table:: decode_skew on the extracted cells
   :header-rows: 1

   * - corner
     - VDD (V)
     - SB after S, opening (ps)
     - SB after S, closing (ps)
     - HB after H (ps)
     - smallest gap at the switch gates (ns)
   * - typ
     - 1.08
     - 15.1 to 15.3
     - 5.2 to 5.7
     - -18.3 to -6.5
     - 0.907
   * - typ
     - 1.32
     - 11.4 to 12.0
     - 4.2 to 4.3
     - -14.2 to -5.0
     - 0.619
   * - tt_cold
     - 1.08
     - 15.8 to 16.0
     - 6.6 to 7.2
     - -17.7 to -7.5
     - 0.866
   * - tt_cold
     - 1.32
     - 11.7 to 11.9
     - 5.0 to 5.5
     - -12.1 to -5.6
     - 0.564
   * - tt_hot
     - 1.08
     - 13.4 to 13.7
     - 4.9 to 5.3
     - -15.9 to -7.0
     - 0.957
   * - tt_hot
     - 1.32
     - 10.8 to 10.9
     - 4.4 to 4.5
     - -12.5 to -5.2
     - 0.689
   * - ss_cold
     - 1.08
     - 19.2 to 19.5
     - 8.1 to 8.3
     - -20.9 to -8.8
     - 1.100
   * - ss_cold
     - 1.32
     - 13.1 to 13.5
     - 5.6 to 5.7
     - -15.2 to -7.0
     - 0.682
   * - ss_hot
     - 1.08
     - 17.3 to 17.6
     - 5.4 to 5.8
     - -18.6 to -6.8
     - 1.204
   * - ss_hot
     - 1.32
     - 13.3 to 13.5
     - 4.0 to 4.2
     - -15.6 to -5.7
     - 0.828
   * - ff_cold
     - 1.08
     - 11.9 to 12.1
     - 6.3 to 6.7
     - -13.3 to -7.1
     - 0.677
   * - ff_cold
     - 1.32
     - 9.7 to 9.8
     - 4.9 to 5.3
     - -11.3 to -5.8
     - 0.460
   * - ff_hot
     - 1.08
     - 10.3 to 10.5
     - 6.4 to 6.6
     - -11.2 to -7.7
     - 0.768
   * - ff_hot
     - 1.32
     - 8.0 to 8.1
     - 5.3 to 5.4
     - -9.3 to -6.5
     - 0.569
   * - sf_cold
     - 1.08
     - 9.1 to 9.3
     - 11.6 to 12.8
     - -13.5 to -10.7
     - 0.823
   * - sf_cold
     - 1.32
     - 8.1 to 8.2
     - 7.5 to 7.9
     - -10.4 to -8.2
     - 0.545
   * - sf_hot
     - 1.08
     - 6.8 to 6.9
     - 11.2 to 11.6
     - -13.0 to -7.9
     - 0.915
   * - sf_hot
     - 1.32
     - 6.5 to 6.5
     - 9.0 to 9.3
     - -8.9 to -7.3
     - 0.660
   * - fs_cold
     - 1.08
     - 21.7 to 22.0
     - 1.6 to 1.7
     - -22.6 to -2.9
     - 0.910
   * - fs_cold
     - 1.32
     - 14.9 to 15.9
     - 1.5 to 2.2
     - -16.4 to -3.0
     - 0.589
   * - fs_hot
     - 1.08
     - 20.3 to 20.5
     - -0.4 to -0.2
     - -21.8 to -1.2
     - 1.005
   * - fs_hot
     - 1.32
     - 15.7 to 15.9
     - 0.6 to 0.8
     - -16.8 to -2.3
     - 0.717

Every S pair lies inside the window of its own corner and supply. The smallest gap at the switch gates, from the series gates being off to the shunt gates starting and back, is 0.460 ns (ff_cold, 1.32 V). HB runs 1.2 ps to 22.6 ps ahead of H.

EN and power-up
~~~~~~~~~~~~~~~

The decode_en bench drives the extracted select cell and nonoverlap, with 40 fF on every S and SB pin and 15 fF on every H and HB pin in place of the channels' first inverters and wiring. One run ramps VDD over 40 ns with CLK stopped and EN low, raises EN with CLK still stopped, runs CLK at 100 MHz while SEL steps through the four channels in the middle of phases, stops CLK just after the edge that starts phase 1 of channel 3 and takes EN low. Six short runs then take EN low 0 ns to 1 ns after PH1 passes 10 % of VDD with CLK running. A moment is the start of an interval in which S_k and H_k, or two channels' S, are above half of VDD, counted while VDD is above 0.3 V. The bench also checks that S3 reached VDD (s3_frac).

.. list-table:: decode_en on the extracted cells
   :header-rows: 1

   * - corner
     - VDD (V)
     - moments in the sequence
     - moments after EN falls 0 to 1 ns into phase 1
     - S3 high over VDD
   * - typ
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.009
   * - typ
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.009
   * - tt_cold
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.013
   * - tt_cold
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.011
   * - tt_hot
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.008
   * - tt_hot
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.007
   * - ss_cold
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.016
   * - ss_cold
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.011
   * - ss_hot
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.010
   * - ss_hot
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.007
   * - ff_cold
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.004
   * - ff_cold
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.010
   * - ff_hot
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.007
   * - ff_hot
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.006
   * - sf_cold
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.009
   * - sf_cold
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.010
   * - sf_hot
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.005
   * - sf_hot
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.005
   * - fs_cold
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.012
   * - fs_cold
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.009
   * - fs_hot
     - 1.08
     - 0
     - 0 0 0 0 0 0
     - 1.006
   * - fs_hot
     - 1.32
     - 0
     - 0 0 0 0 0 0
     - 1.007

No moment was counted at any corner or supply, and S3 reached VDD in every run, so channel 3 closed in the phase after SEL3 was latched.

VCM reference
-------------

vcm_ref (``blocks.vcm_ref()``) is a divider of two equal halves of eight straight rhigh segments (w 1 um, l 10 um) in series, joined by Metal1 and enclosed by a P+ substrate ring, with three 75 by 75 um cmim pieces from VCM to VSS. Each piece holds the 5625 um2 that MIM.g allows a device, so the decoupling is 25.3 pF at typ and 22.8 pF at cap bcs by the kit's area and perimeter terms. The halves are not interleaved, so a gradient across the 31 um divider moves VCM.

The vcm_ref bench loads the extracted vcm_ref with four extracted tchannels whose inputs sit at 0.1 V and 1.0 V in turn and which close for 0.5 us of every 1 us with ideal edges, the shunt 1 ns after the series switches. It prints VCM against VDD/2 at the operating point, the source resistance (1 uA into a second copy), the largest droop over the four openings, the residual just before each next opening, and the time that an unloaded third copy takes after a 1 us supply ramp to settle within 1 mV.

.. list-table:: vcm_ref on the extracted cells
   :header-rows: 1

   * - corner
     - VDD (V)
     - VCM - VDD/2 (mV)
     - source (kOhm)
     - droop (mV)
     - residual (mV)
     - settling (us)
   * - typ
     - 1.08
     - -0.031
     - 59.8
     - 7.77
     - 5.78
     - 9.1
   * - typ
     - 1.32
     - -0.031
     - 59.8
     - 10.78
     - 8.02
     - 9.4
   * - tt_cold
     - 1.08
     - 0.002
     - 69.5
     - 7.66
     - 5.96
     - 10.6
   * - tt_cold
     - 1.32
     - 0.005
     - 69.5
     - 10.65
     - 8.26
     - 11.0
   * - tt_hot
     - 1.08
     - 0.402
     - 47.1
     - 8.29
     - 6.05
     - 7.1
   * - tt_hot
     - 1.32
     - 0.067
     - 47.4
     - 11.20
     - 8.05
     - 7.4
   * - ss_cold
     - 1.08
     - 0.000
     - 86.7
     - 6.66
     - 5.54
     - 14.8
   * - ss_cold
     - 1.32
     - -0.002
     - 86.7
     - 9.20
     - 7.64
     - 15.3
   * - ss_hot
     - 1.08
     - 3.025
     - 56.2
     - 7.53
     - 5.82
     - 9.9
   * - ss_hot
     - 1.32
     - 3.463
     - 55.8
     - 10.10
     - 7.76
     - 10.3
   * - ff_cold
     - 1.08
     - 0.010
     - 52.3
     - 9.45
     - 6.52
     - 7.1
   * - ff_cold
     - 1.32
     - 0.037
     - 52.3
     - 12.10
     - 8.35
     - 7.3
   * - ff_hot
     - 1.08
     - -4.498
     - 40.3
     - 9.91
     - 5.99
     - 4.7
   * - ff_hot
     - 1.32
     - -6.381
     - 42.1
     - 12.02
     - 7.74
     - 4.9
   * - sf_cold
     - 1.08
     - -0.015
     - 69.6
     - 8.16
     - 6.34
     - 10.6
   * - sf_cold
     - 1.32
     - -0.040
     - 69.6
     - 10.52
     - 8.16
     - 11.0
   * - sf_hot
     - 1.08
     - 2.747
     - 44.8
     - 8.31
     - 5.91
     - 7.1
   * - sf_hot
     - 1.32
     - 2.144
     - 45.4
     - 11.27
     - 7.94
     - 7.4
   * - fs_cold
     - 1.08
     - 0.021
     - 69.5
     - 7.85
     - 6.09
     - 10.6
   * - fs_cold
     - 1.32
     - 0.058
     - 69.5
     - 10.68
     - 8.28
     - 11.0
   * - fs_hot
     - 1.08
     - -2.786
     - 50.3
     - 8.16
     - 6.16
     - 7.1
   * - fs_hot
     - 1.32
     - -3.182
     - 50.7
     - 11.02
     - 8.12
     - 7.4

The source resistance is at most 86.7 kOhm (ss_cold, res wcs and -40 C) against 100 kOhm. VCM stays within 0.05 mV of VDD/2 at the cold corners and moves by up to -6.4 mV at ff_hot and 1.32 V, where the four channels' junctions leak into it through the divider. Each shunt closing takes VCM down or up by at most 12.1 mV (ff_cold, 1.32 V), and with a time constant of about 2 us at ss_cold it recovers only to within 8.3 mV before the next opening 0.5 us later. No channel figure depends on VCM to that precision: the clamp only has to keep both devices of the open output-side tgate reverse biased. From a 1 us supply ramp VCM settles within 1 mV in 4.7 us (ff_hot) to 15.3 us (ss_cold, 1.32 V).

Bench cost
----------

Every amux4 bench ends with ``rusage totalcputime``, which this ngspice build prints as its elapsed time, so each run's log carries its cost. signoff ran the rows with one run per core (the load average stayed near 8 on 8 cores), so the elapsed time of a run stands for its core-seconds. The figures below are from the run logs of the clean-clone CI run at commit 875ae10.

.. list-table:: Cost of the amux4 benches on the extracted block (CI run at commit 875ae10, core-seconds)
   :header-rows: 1

   * - bench
     - runs in CI
     - per run
     - total
     - ceiling per run
     - fits
   * - ron
     - ron 11
     - 40.7 to 59.0 (mean 50.5)
     - 555
     - 40
     - no, every run
   * - iso
     - isolation 22
     - 21.6 to 41.6 (mean 27.3)
     - 600
     - 60
     - yes
   * - leak
     - off_leakage 10
     - 17.1 to 21.3 (mean 18.9)
     - 189
     - 30
     - yes
   * - gap
     - gap 22
     - 40.8 to 52.3 (mean 45.4)
     - 999
     - 60
     - yes
   * - inj
     - injection 22
     - 119.5 to 147.4 (mean 132.9)
     - 2,924
     - 180
     - yes
   * - channel_ron, channel_inj
     - channel_ron 11, channel_injection 11, and the two faults
     - 2.2 to 3.9 and 8.6 to 9.7 (section Channel rows, timed outside CI)
     - about 150
     - 10 and 30
     - yes
   * - ron_mc, gap_mc, scres
     - ron_yield, gap_yield, sc_resistor
     - not written
     -
     - 4.5, 4.5 and 250
     -

The ceilings share out the plan's budget: 11 x 40 + 22 x 60 + 22 x 60 + 22 x 180 + 10 x 30 + 11 x 250 = 10,090 core-seconds for the rows and 1,760 yield runs at 4.5 each for 7,920. Only the ron bench is over its ceiling, at every corner. The same run differs by up to about 20 % between CI runs on this machine: at trtol=1 the inj runs took 111.2 to 157.6 core-seconds in the CI run at ddcf7d5 and 134.9 to 189.3 at eed0dab, two of them over 180, so the bench now runs at trtol=2 (section Injection), and ron took 45.0 to 77.5 at ddcf7d5. It stands in ``lonbar:miss:ci_budget`` with the yield benches, which are not written yet.

The CI run took 1,875 s of wall time and 7,517 s user and 117 s system CPU time, about 31 minutes of its 60:

.. list-table:: CI run at commit 875ae10 by step
   :header-rows: 1

   * - step
     - wall (s)
     - user CPU (s)
   * - install and build
     - 30
     - 26
   * - pytest (one core)
     - 329
     - 365
   * - rings, lefread and own checks
     - 16
     - 15
   * - ``signoff run signoff/amux4.toml``
     - 1,477
     - 7,064
   * - of which the spec check (every row)
     - 806
     -
   * - of which the faults check (six faults)
     - 670
     -
   * - prims and sizes
     - 13
     - 37

A gap run is about 3,650 Newton iterations at some 1,000 time points, and the chain and the decode switch through most of each 2.5 ns phase, so few points sit at the largest step. In the CI run at commit 6e41f32 the gap runs took 54.0 to 72.5 core-seconds, 17 of 22 over the ceiling. We tried these cuts on the gap run at ff_hot and 1.32 V, against 5 ps steps (development runs on the deck of commit 5497cbb and, for the last, 6e41f32):

- a largest step of 40 ps or 50 ps saved 4 % and 5 % of the iterations and read gap_min_ns 8.4 ps and 16.6 ps low, where 30 ps reads it 3.4 ps low,
- a relative tolerance of 2e-3 saved 13 % of the iterations and read one close gap 17.7 ps low,
- gear integration took 38 % more iterations,
- source stepping in place of gmin stepping halved the operating point (82 against 200 iterations) but ended in NaN at ss_cold and 1.08 V,
- the runt run changing the EN source with alter, where alterparam needed a reset that parses the netlist again, took 46.8 against 49.6 core-seconds on a quiet machine with the same figures.

Only the last keeps the accuracy, and it is the one taken. Under CI's load the gap runs took about 12 core-seconds less on average (45.3 to 56.0 at ddcf7d5), against 2.8 on a quiet machine. We did not measure why the reset costs more under load. The gaps of the two CI runs agree to the printed digits except after the runt at ss_cold and 1.32 V (0.3 ps and 0.6 ps).

On a quiet machine the runs are cheaper: the ron run took 57.4 core-seconds at typ and the inj run 166 at ff_hot and 1.32 V (a ``signoff sim`` and a development run at commit 5497cbb). The ron run's cost follows the block's instance count, 1,608 MOS instances of which 1,244 are 2 um and 4 um logic fingers, and fewer, wider fingers are the structural cut that remains.

Before the block existed, each bench was costed by one timed run of its shape on a stand-in of four extracted tchannels, the extracted select cell and nonoverlap (``study/bench_cost.py`` at f90ca08, typ at 1.08 V). The stand-in gave 112 core-seconds for ron, 217 for a 54 ns gap shape and 822 for an injection shape that closed all twelve openings in one 170 ns transient, and those figures set the shapes above.

Supply range
------------

The corners of the specification are at VDD 1.08 V, while the supply port allows 1.08 V to 1.32 V. The locked gap, phase_gap and injection rows also run at 1.32 V at every corner, against the same limits, so the delay chain and the dummies are sized at both ends of the range. On the tgate alone the injection step at 0.1 V grows by 17 % to 28 % from 1.08 V to 1.32 V (tgate notes, section Injection). The locked isolation and off_leakage rows run at 1.08 V and 1.32 V as well.

EN
--

Raw EN low sets the clock divider to its phase 2 state at once. The NOR generator then ends phase 1 with its normal gap, every series switch opens, and the select latch takes EN low in the phase 2 that follows. Only EN rising waits for phase 2, so a new channel never closes inside a phase 1. With CLK stopped in phase 1 (as in the Ron testbench) or at power-up before CLK runs, EN low must still open every channel. nonoverlap does its part at every corner and both supplies, however early in phase 1 EN falls (nonoverlap notes, sections EN falling early in phase 1 and EN sequence). The select latch takes EN with SEL1 and SEL0, and the decode_en bench below runs the whole sequence on the extracted nonoverlap and select cell.

Phase outputs
-------------

PH1, PH1B, PH2 and PH2B are each specified for 0.25 pF, the gates of a usual switched-capacitor stage of eight small tgates. The phase_gap row puts that load on all four outputs and measures PH1 and PH1B against PH2 and PH2B. It is met at every corner and both supplies, with 0.446 ns at ff_cold and 1.32 V the smallest at commit 677c0ec (nonoverlap notes). The gap row of amux4 adds the channel gates and the block's routes, and its smallest phase gap is 0.445 ns at the same point (section Gap).

Switched-capacitor reference
----------------------------

The reference of the sc_resistor row is T(1/C1 + 1/C2) with C1 and C2 measured on a second, separate cap_ratio45 in the same deck, not the capacitance at OUT and N2, which absorbs OUT's parasitics. C2 (the 4.5 side) faces OUT and C1 faces N2, which only the small switch S2 touches, so OUT's other capacitance is divided by C2 and weighted by C1/(C1 + C2). cap_ratio45 is drawn with a 48 um unit for this, which leaves a parasitic error of about 0.84 % + 0.26 % at cap bcs with 0.65 pF on OUT and 10 fF on N2 (cap_ratio notes). The bench itself is open under the pending row ``amux4:spec:sc_resistor``.
