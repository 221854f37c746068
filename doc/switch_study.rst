Switch and channel study
========================

Each amux4 channel is a T switch. An input-side tgate and an output-side tgate connect the pad to OUT in series, and a shunt tgate clamps their middle node MID to VCM (about VDD/2) whenever the channel is open. The cell ``tchannel`` holds the three tgates and their gate drivers. This note records how its sizes were chosen, on the kit's models first and then on the extracted cell.

The channel as drawn
--------------------

.. list-table:: Devices of tchannel (``blocks.tchannel()`` defaults)
   :header-rows: 1

   * - part
     - nmos / pmos
     - l
     - fingers
     - dummies
   * - input-side tgate
     - 60 / 120 um
     - 0.35 um
     - 4 um
     - half size, MID side only
   * - output-side tgate
     - 12 / 24 um
     - 0.35 um
     - 4 um
     - half size, both sides
   * - shunt tgate (MID to VCM)
     - 4 / 8 um
     - 0.13 um
     - 4 um
     - none
   * - final gate drivers (GO, GOB, GI, GIB)
     - 32 / 64 um
     - 0.13 um
     - 2 / 4 um
     -
   * - pre-drivers, delay stage
     - 8 / 16 um, 2 / 4 um
     - 0.13 um
     - 2 / 4 um
     -
   * - shunt drivers
     - 2 / 4, 2 / 4, 4 / 8 um
     - 0.13 um
     - 2 / 4 um
     -

The pad's rppd is part of the apad, not of this cell. The study takes w = 2 um and l = 1.1 um, which is 177 Ohm at typ, 192 Ohm at ss_cold (wcs, -40 C) and 164 Ohm at ff (bcs), and the apad must be drawn with that resistor.

.. list-table:: Ports of tchannel
   :header-rows: 1

   * - port
     - layer
     - function
   * - IN
     - Metal3
     - pad side of the input-side tgate, behind the rppd
   * - OUT
     - Metal3
     - sampling node
   * - MID
     - Metal4
     - middle node, labelled for benches
   * - VCM
     - Metal3
     - clamp level of the open channel
   * - S, SB
     - Metal3, bottom edge
     - series pair closed while S is high; complementary
   * - H, HB
     - Metal3, bottom edge
     - shunt closed while H is high; complementary
   * - VDD, VSS
     - Metal2
     - rails of the driver row

S reaches the output-side gates through two inverters and the input-side gates through four, so the output side is off before the input side starts to open. H reaches the shunt gates through three. The channel expects S and H never to be high together, with a gap at its pins as set out under Timing below.

Sign-off of the cell
--------------------

``signoff run signoff/amux4.toml`` at commit dc089a6 passed drc, lvs, pex (``parasitics = "rc"``) and lef for tchannel. LVS matched 44 devices and 10 ports. The cell is 68.53 um by 28.37 um (1943.9 um2), with 240.0 fF of wiring capacitance. The schematic ``xschem/tchannel.sch`` is typed out by ``xschem/tchannel_sch.py`` from the generator's device list, and ``tests/test_tchannel.py`` holds the two netlists equal device for device.

Method
------

The pre-layout runs are ``make study JOBS=3`` at commit dc089a6, which runs ``study/switch.py`` on the generator's netlist with the kit's models, one thread and seed 1 per ngspice run. It writes one deck per run and a CSV per study under ``build/study/switch``. The extracted runs are the development benches ``tchannel_ron``, ``tchannel_inj``, ``tchannel_leak`` and ``tchannel_iso`` (``xschem/tb_tchannel_*.sch``) under ``signoff sim signoff/amux4.toml BENCH --corner C``, at commit dc089a6 unless a table says otherwise. VCM is an ideal VDD/2 source in every run.

- The injection bench holds the channel closed on the input through the rppd, with three open channels (inputs at 0.55 V) and 1 pF on OUT. S falls at 2 ns with a 100 ps edge and H rises 0.5 ns later. The step is v(OUT) 5 ns after the later of the four series gates reaches its off level (nmos gate below 10 % of VDD, pmos gate above 90 %), minus the input.
- The Ron bench closes the series pair, sweeps the input from 0.1 V to 1.0 V in 0.05 V steps and draws 10 uA out of OUT and then drives 10 uA into it, rppd included.
- The leakage bench holds OUT at 0.1, 0.55 and 1.0 V with IN at the other end of the range (1.0, 0.55 and 0.1 V), channel open, and prints the current out of OUT into the channel.
- The isolation bench opens the channel, lets OUT float on 1 pF and drives IN through the rppd with 1 V of AC at 1 MHz on 0.1, 0.55 and 1.0 V.

The study script and the injection testbench were written apart. At typ on the schematic they agree within 0.01 mV on the step, 1 ps on the gap and 0.1 fC on the VCM charge (``test_study_and_testbench_agree``). Each testbench's measurement is checked on stand-ins against a hand calculation in ``tests/test_benches.py``.

Decision
--------

.. list-table:: Worst case of each quantity
   :header-rows: 1

   * - quantity
     - limit or budget
     - before layout (worst corner)
     - extracted (worst corner)
     - margin
   * - Ron with rppd
     - 2000 Ohm, budget 1800 Ohm
     - 1632 Ohm (ss_cold, 0.60 V)
     - 1662 Ohm (ss_cold, 0.60 V)
     - 138 Ohm to the budget
   * - injection step
     - 2 mV, budget 1.5 mV
     - +0.96 mV (fs_cold, 1.32 V, 0.1 V)
     - +1.36 mV (fs_hot, 1.32 V, 0.1 V)
     - 0.14 mV to the budget
   * - isolation at 1 MHz
     - 40 dB
     - 159.8 dB (ff_hot, 0.1 V)
     - 101.6 dB (ff_hot, 0.1 V)
     - 61.6 dB
   * - leakage from OUT, open channel
     - 1 nA, stretch
     - 32.1 nA (ff_hot, OUT 0.1 V)
     - 32.1 nA (ff_hot, OUT 0.1 V)
     - unmet by 31 nA (stretch)
   * - halved nmos, Ron
     - must pass 2000 Ohm
     - 2301 Ohm (ss_cold, 0.55 V)
     - not run
     - the fault would be caught

Leakage and the clamp
---------------------

An open channel with MID clamped to VSS leaves the output-side nmos at Vgs = 0 with up to 1 V across it. Clamped to VCM, both devices of the open output-side tgate are reverse biased. The table gives the current out of OUT into one open channel (``make study``, study ``leak``, 1.08 V). Positive current flows from OUT into the channel.

.. list-table:: Leakage from OUT in nA, VSS clamp against VCM clamp
   :header-rows: 1

   * - corner
     - VSS, OUT 0.1 V
     - VSS, 0.55 V
     - VSS, 1.0 V
     - VCM, OUT 0.1 V
     - VCM, 0.55 V
     - VCM, 1.0 V
   * - typ
     - 0.87
     - 2.29
     - 3.43
     - -0.40
     - 0.00
     - 0.21
   * - tt_hot
     - 59.1
     - 119.8
     - 170.7
     - -12.9
     - -2.69
     - 0.99
   * - ss_hot
     - 11.7
     - 28.6
     - 43.2
     - -6.40
     - -2.49
     - -0.02
   * - ff_hot
     - 199.6
     - 385.8
     - 540.7
     - -32.1
     - -2.93
     - 4.42
   * - sf_hot
     - 27.4
     - 59.5
     - 88.6
     - -9.03
     - -2.77
     - 2.18
   * - fs_hot
     - 110.3
     - 216.4
     - 303.0
     - -19.3
     - -2.62
     - 0.36

The extracted channel (``tchannel_leak`` at the same six corners, commit 869d826) gives the VCM figures within 0.05 nA. We also tried to lower the VSS-clamp leakage at ff_hot by changing the output side alone. None of the tries comes near the VCM clamp, so the clamp goes to VCM.

.. list-table:: Output-side tries at ff_hot, leakage in nA at OUT 0.1 / 0.55 / 1.0 V
   :header-rows: 1

   * - output side
     - VSS clamp
     - VCM clamp
   * - 12/24 um, l 0.35 um, 4 um fingers (chosen)
     - 199.6 / 385.8 / 540.7
     - -32.1 / -2.93 / 4.42
   * - l 0.5 um
     - 243.2 / 439.0 / 597.2
     - -36.1 / -2.96 / 3.59
   * - l 0.13 um
     - 23.8 / 61.7 / 132.0
     - -10.8 / -2.87 / 24.0
   * - 6/12 um, 2 um fingers
     - 82.9 / 161.5 / 227.6
     - -14.0 / -1.45 / 2.40
   * - 2 um fingers
     - 165.7 / 322.6 / 454.6
     - -28.0 / -2.91 / 4.79

At 1.32 V the extracted channel leaks -42.1 nA at ff_hot, -25.1 nA at fs_hot and -16.5 nA at tt_hot with OUT at 0.1 V, because VCM rises with VDD and the output-side nmos then has more across it (``tchannel_leak --at vdd=1.32`` at commit b772a9e, whose layout is that of dc089a6). What remains with the VCM clamp at OUT 0.1 V is the output-side nmos at Vgs = -0.1 V with 0.44 V across it. It sets the droop before the injection read at ff_hot, where three open channels on OUT give about +0.3 mV in 5 ns. The off_leakage stretch row (1 nA) is out of reach in this topology, because the off gate can go no lower than VSS.

Injection
---------

.. list-table:: Step in mV before layout (``make study``, study ``inj``), inputs 0.1 / 0.55 / 1.0 V
   :header-rows: 1

   * - corner
     - VDD 1.08 V
     - VDD 1.32 V
   * - typ
     - +0.16 / +0.04 / +0.48
     - +0.21 / +0.10 / +0.31
   * - tt_cold
     - +0.09 / +0.03 / +0.48
     - +0.19 / +0.09 / +0.30
   * - tt_hot
     - +0.20 / +0.07 / +0.43
     - +0.25 / +0.12 / +0.31
   * - ss_cold
     - +0.16 / +0.02 / +0.45
     - +0.18 / +0.09 / +0.26
   * - ss_hot
     - +0.15 / +0.06 / +0.43
     - +0.16 / +0.10 / +0.31
   * - ff_cold
     - -0.08 / +0.02 / +0.47
     - -0.06 / +0.07 / +0.34
   * - ff_hot
     - +0.34 / +0.06 / +0.32
     - +0.41 / +0.09 / +0.27
   * - sf_cold
     - -0.43 / -0.07 / +0.31
     - -0.53 / -0.06 / +0.24
   * - sf_hot
     - -0.21 / -0.00 / +0.23
     - -0.31 / +0.00 / +0.24
   * - fs_cold
     - +0.80 / +0.18 / +0.53
     - +0.96 / +0.29 / +0.33
   * - fs_hot
     - +0.71 / +0.16 / +0.50
     - +0.86 / +0.24 / +0.33

.. list-table:: Step in mV on the extracted channel (``tchannel_inj`` at commit dc089a6), inputs 0.1 / 0.55 / 1.0 V, and the gap at the gates
   :header-rows: 1

   * - corner
     - VDD 1.08 V
     - VDD 1.32 V
     - gap at the gates, 1.08 / 1.32 V
   * - typ
     - +0.61 / +0.32 / +0.50
     - +0.75 / +0.51 / +0.47
     - 0.27 / 0.34 ns
   * - tt_cold
     - +0.53 / +0.31 / +0.53
     - +0.69 / +0.50 / +0.49
     - 0.27 / 0.35 ns
   * - tt_hot
     - +0.72 / +0.35 / +0.38
     - +0.89 / +0.52 / +0.43
     - 0.26 / 0.33 ns
   * - ss_cold
     - +0.59 / +0.32 / +0.54
     - +0.73 / +0.52 / +0.44
     - 0.23 / 0.33 ns
   * - ss_hot
     - +0.67 / +0.35 / +0.40
     - +0.81 / +0.52 / +0.43
     - 0.22 / 0.31 ns
   * - ff_cold
     - +0.33 / +0.28 / +0.47
     - +0.41 / +0.42 / +0.47
     - 0.31 / 0.37 ns
   * - ff_hot
     - +0.85 / +0.31 / +0.22
     - +1.03 / +0.45 / +0.34
     - 0.30 / 0.35 ns
   * - sf_cold
     - +0.08 / +0.21 / +0.31
     - +0.12 / +0.31 / +0.35
     - 0.28 / 0.35 ns
   * - sf_hot
     - +0.36 / +0.27 / +0.15
     - +0.40 / +0.38 / +0.32
     - 0.27 / 0.33 ns
   * - fs_cold
     - +1.00 / +0.44 / +0.65
     - +1.18 / +0.69 / +0.55
     - 0.27 / 0.35 ns
   * - fs_hot
     - +1.11 / +0.44 / +0.49
     - +1.36 / +0.65 / +0.48
     - 0.26 / 0.33 ns

The extracted step is at most +1.36 mV (fs_hot, 1.32 V, 0.1 V input), inside the 1.5 mV budget and 0.64 mV below the limit. It is positive at every corner and input and up to 0.6 mV larger than before layout, from what is left of the coupling of OUT to MID and to the gate lines (section Layout of the output side).

The variants below each change one thing against the chosen channel and run at typ, ss_cold, ff_hot, sf_cold and fs_cold, at both supplies and at 0.1 V and 1.0 V (``make study``, study ``inj_vary``). In the rows marked split, every gate pair is driven from its own input through one 32/64 um inverter, so the order and spacing of the series gates are set from the bench. Spacing is the time by which the input side's inputs follow the output side's; with a negative spacing the input side opens first.

.. list-table:: Injection variants, worst step in mV (corner, VDD, input)
   :header-rows: 1

   * - variant
     - worst step
     - at typ
     - gate edge at typ (90 % to 10 %)
   * - chosen channel
     - +0.96 (fs_cold, 1.32 V, 0.1 V)
     - +0.48
     - 41 ps
   * - split, spacing -0.3 ns
     - +23.85 (ff_hot, 1.08 V, 1.0 V)
     - +20.37
     - 31 ps
   * - split, spacing 0
     - +5.46 (sf_cold, 1.32 V, 0.1 V)
     - +1.44
     - 30 ps
   * - split, spacing 0.05 ns
     - +1.40 (sf_cold, 1.32 V, 0.1 V)
     - +0.58
     - 30 ps
   * - split, spacing 0.1, 0.3 and 1.0 ns
     - -0.85 (fs_cold, 1.32 V, 0.1 V)
     - +0.33
     - 30 ps
   * - final drivers 8/16 um
     - -0.71 (sf_cold, 1.32 V, 0.1 V)
     - +0.46
     - 53 ps
   * - final drivers 16/32 um
     - +0.67 (fs_cold, 1.32 V, 0.1 V)
     - +0.45
     - 40 ps
   * - final drivers 64/128 um
     - +1.21 (fs_cold, 1.32 V, 0.1 V)
     - +0.55
     - 56 ps
   * - output side 10/20 um, 2.5 um fingers
     - +1.06 (fs_cold, 1.32 V, 0.1 V)
     - +0.56
     - 39 ps
   * - output side 15/30 um, 5 um fingers
     - +1.24 (fs_cold, 1.32 V, 0.1 V)
     - +0.68
     - 44 ps
   * - output side 20/40 um, 5 um fingers
     - +2.24 (fs_cold, 1.32 V, 0.1 V)
     - +1.40
     - 48 ps
   * - input side without dummies
     - +9.22 (ff_hot, 1.08 V, 1.0 V)
     - +4.67
     - 41 ps
   * - input side with dummies on both sides
     - +0.85 (fs_cold, 1.32 V, 0.1 V)
     - +0.47
     - 41 ps
   * - rppd w = 1 um (354 Ohm at typ)
     - +1.05 (fs_cold, 1.32 V, 0.1 V)
     - +0.48
     - 41 ps

- The output side must be off before the input side starts to open. With both opening together the step reaches 5.5 mV. Once the output side leads by 0.1 ns or more, a longer lead changes nothing.
- The input side keeps its dummies on the MID side. Without them the input side's charge kicks the floating MID by a few hundred mV, far enough to turn the just-opened output-side pmos or nmos partly on, and the step reaches 9.2 mV. Dummies on the pad side add nothing for OUT and would only add pad capacitance.
- Faster gate edges help, because the output side's charge then splits evenly between MID and OUT and the half-size dummies match it. Final drivers of 16/32 um gave a smaller worst step than the chosen 32/64 um before layout. We kept 32/64 um because the layout and the extracted runs were made with them.
- A smaller output side injects less but costs Ron (below). 12/24 um is the smallest that keeps Ron within the budget with a 60/120 um input side and the 2 um rppd.
- Three tries at a longer lead of the output side over the input side, with the delay stage at l = 0.35, 0.5 and 0.7 um instead of 0.13 um, raised the lead at ff_cold and 1.32 V from 63 ps to 81, 99 and 127 ps but gave steps of -4.0, -5.9 and -7.4 mV there, and they take the same time out of the phase gap. The slow edge then reaches the input side's gates. The delay stage stays at 2/4 um and l = 0.13 um.

Layout of the output side
-------------------------

The shunt closes after both series tgates are open and moves MID from the input to VCM, which is up to 0.46 V at 1.08 V and 0.56 V at 1.32 V. That swing couples into OUT through the capacitance between MID and OUT. In the first layout of the cell, which was not committed, the extracted MID-OUT capacitance was 7.81 fF, and the extracted step reached +3.02 mV at typ and 1.08 V and +3.95 mV at tt_hot and 1.32 V, both at 0.1 V input, where MID moves up. At commit 869d826, 0.44 V times 3.73 fF over 1 pF gives 1.64 mV against the +1.69 mV that the extracted bench printed at typ, 1.08 V and 0.1 V, which confirms the mechanism. The tgate was redrawn in two steps (tgate notes, section Layout), and the MID track to the shunt now runs above the tgate row.

.. list-table:: Extracted coupling to OUT in fF (``study/coupling.py`` on ``build/extracted/tchannel.spice``)
   :header-rows: 1

   * - commit
     - MID-OUT
     - GO-OUT
     - GOB-OUT
   * - first layout, not committed
     - 7.81
     - 1.79
     - 2.44
   * - 869d826, buses at the diffusion edges and over their own columns, terminal rails 1.2 um from the gate rails
     - 3.73
     - 1.08
     - 1.73
   * - dc089a6, also staggered contacts and the MID track above the row
     - 1.02
     - 1.00
     - 1.44

The 0.44 fF more from GOB than from GO leaves about +0.5 mV at every input, which the dummies do not see. That is about as much as the remaining MID coupling gives at 0.1 V input, and a place to gain margin later.

On-resistance and the rppd
--------------------------

.. list-table:: Largest Ron with the rppd in Ohm (input at the largest), 1.08 V
   :header-rows: 1

   * - corner
     - before layout (``make study``)
     - extracted (``tchannel_ron``)
     - rppd, extracted
   * - typ
     - 935 (0.70 V)
     - 969 (0.70 V)
     - 177
   * - tt_cold
     - 985 (0.65 V)
     - 1019 (0.65 V)
     - 178
   * - tt_hot
     - 825 (0.70 V)
     - 856 (0.70 V)
     - 178
   * - ss_cold
     - 1632 (0.60 V)
     - 1662 (0.60 V)
     - 192
   * - ss_hot
     - 1084 (0.65 V)
     - 1112 (0.70 V)
     - 192
   * - ff_cold
     - 696 (0.70 V)
     - 735 (0.70 V)
     - 164
   * - ff_hot
     - 651 (0.75 V)
     - 688 (0.75 V)
     - 164
   * - sf_cold
     - 1012 (0.60 V)
     - 1032 (0.60 V)
     - 178
   * - sf_hot
     - 820 (0.70 V)
     - 854 (0.70 V)
     - 178
   * - fs_cold
     - 963 (0.65 V)
     - 995 (0.70 V)
     - 178
   * - fs_hot
     - 824 (0.75 V)
     - 859 (0.75 V)
     - 178

The extracted Ron at ss_cold was run at commit dc089a6; the other extracted figures at commit 869d826, whose netlist differs from dc089a6 only in the tgate's metal, and the ss_cold figure moved by 0.8 Ohm between the two. Magic leaves out the resistance of silicided diffusion, so the staggered contacts of the tgates (tgate notes, section Layout) add an estimated 10 Ohm or less that is not in the table.

With the output side fixed, the input side and the rppd were swept at ss_cold (``make study``, study ``ron``, grid). The table gives the largest Ron in Ohm for l = 0.35 um; l = 0.25 um gave 25 to 45 Ohm more, and l = 0.5 um 5 to 10 Ohm less.

.. list-table:: Ron at ss_cold in Ohm against the input side and the rppd (l = 0.35 um)
   :header-rows: 1

   * - input side, fingers
     - rppd w 1 um (382 Ohm)
     - w 1.5 um (256 Ohm)
     - w 2 um (192 Ohm)
   * - 40/80 um, 4 um
     - 1945
     - 1817
     - 1753
   * - 40/80 um, 10 um
     - 1873
     - 1745
     - 1680
   * - 60/120 um, 2.5 um
     - 1842
     - 1715
     - 1651
   * - 60/120 um, 4 um (chosen)
     - 1824
     - 1697
     - 1632
   * - 60/120 um, 10 um
     - 1777
     - 1648
     - 1584
   * - 80/160 um, 4 um
     - 1764
     - 1637
     - 1572
   * - 80/160 um, 10 um
     - 1728
     - 1600
     - 1536

Only the 2 um rppd keeps the 60/120 um input side inside the 1.8 kOhm budget with room for the layout. The 382 Ohm rppd of the first plan would need more than 80/160 um. Wider fingers and a wider input side both lower Ron further, at the cost of pad capacitance; 4 um fingers give the three tgates one row height. The rppd is therefore w = 2 um, l = 1.1 um (177 Ohm at typ). That lets about three times more ESD current into the pad's secondary protection than the kit's own analog pad, so the apad's secondary must be sized for it (design review, channel table).

Ron mismatch was run only as a probe outside the project's benches: 20 samples at ss_cold gave 1605 to 1675 Ohm before layout, a standard deviation of 19 Ohm.

Halved nmos
-----------

With the nmos widths of both series tgates halved and their finger counts kept, the channel's Ron at ss_cold rises to 2301 Ohm at 0.55 V before layout (``make study``, study ``ron``, variant halved nmos); at every other corner it stays below 1454 Ohm. The halved_switch_nmos fault of amux4 is therefore expected to fail the ron row at ss_cold, and the design stays as it is. This has not been run on the extracted netlist.

Isolation
---------

.. list-table:: Isolation at 1 MHz in dB, smallest of 0.1, 0.55 and 1.0 V (input at the smallest)
   :header-rows: 1

   * - corner
     - single 20/40 um tgate, before layout
     - T channel, before layout
     - T channel, extracted
   * - typ
     - 66.2 (0.1 V)
     - 218.9 (0.1 V)
     - 122.3 (1.0 V)
   * - tt_hot
     - 29.3 (0.1 V)
     - 165.3 (0.1 V)
     - 107.6 (0.1 V)
   * - ss_hot
     - 37.1 (0.1 V)
     - 174.0 (0.1 V)
     - 113.4 (0.1 V)
   * - ff_hot
     - 19.7 (0.1 V)
     - 159.8 (0.1 V)
     - 101.6 (0.1 V)
   * - sf_hot
     - 32.8 (0.1 V)
     - 171.7 (0.1 V)
     - 113.7 (0.1 V)
   * - fs_hot
     - 24.7 (0.1 V)
     - 160.8 (0.1 V)
     - 102.6 (0.1 V)

At 1.32 V the extracted channel gives 116.5 dB at ff_hot, 118.9 dB at fs_hot and 124.0 dB at tt_hot (``tchannel_iso --at vdd=1.32`` at commit b772a9e). The single tgate is the earlier 20/40 um default behind the same rppd, with OUT floating as in the isolation row. The extracted isolation bench ran at commit 869d826. The schematic figures above 100 dB only say that the T channel has no path of its own; after layout the wiring's coupling sets the figure.

VCM
---

Every time a channel opens, the shunt moves MID from the input to VCM and VCM takes the charge: 228 fC to 323 fC on the extracted channel (``tchannel_inj``, largest magnitude over the three inputs at each corner), at most 0.32 uA averaged over a 1 us cycle for a constant input. An open channel also draws up to 142 nA from VCM at ff_hot and 1.32 V with IN and OUT at 0.1 V (probe outside the project's benches). With a VCM source of 10 kOhm the isolation at ff_hot falls from 159.8 dB to 136.0 dB and with 100 kOhm to 117.1 dB before layout (``make study``, study ``iso``). The vcm_ref of amux4 should therefore have a Thevenin resistance of at most about 100 kOhm and at least 20 pF of decoupling, so that VCM stays within 100 mV of VDD/2 and moves less than 15 mV at each opening. Those two figures come from the channel review and have not been run with a drawn vcm_ref.

Timing
------

Inside the cell the input side's gates follow the output side's by two inverters, and the shunt's gates follow H by three. At S falling the shunt therefore closes later than the input side opens by the phase gap at the pins minus about one inverter and its load. With 0.5 ns between the S and H edges at the pins the gap at the gates was 0.23 ns (ss_hot, 1.08 V) to 0.32 ns (ff_cold, 1.32 V) before layout and 0.22 to 0.37 ns extracted (``tchannel_inj``). At S rising the order is the other way round and the gap grows. The phase generator must therefore give 0.3 ns plus what the channel takes at each corner. It does: the amux4 gap row holds at least 0.455 ns at every switch gate (amux4 notes, section Gap), so lonbar:miss:channel_gap_loss has left the pending list.

The output side is off 63 ps to 101 ps before the input side's first gate leaves its rail (``make study``, study ``inj``, spacing), and the split variants need about 0.05 ns of lead at the inputs. A skew between S and SB reaches the gates unchanged, and 30 ps of it gives +3.8 mV at fs_cold and 1.32 V (``test_injection_with_skewed_controls``); this is listed as lonbar:miss:control_skew. Small cross-coupled inverters between the two chains, tried outside the committed runs, brought it only to +3.1 mV.

Run time
--------

On the extracted channel a DC Ron sweep (19 points each way) took 2.8 s of wall time and 2.3 s of user time on one thread, model loading included (``ngspice -b`` on the ``tchannel_ron`` deck at ss_cold). The injection bench (three transients of 14 ns, each with four extracted channels of 1548 wire resistors and 386 capacitors apiece) took 239.6 s of wall and 239.0 s of user time on one thread at typ and 1.08 V, about 80 s a transient. These are the first inputs to the CI budget of design review findings 5 and 17. A Ron sweep of one channel already takes most of the 2.7 core-seconds that the plan allows a yield run, and a transient with wire resistance is about thirty times over it, so the amux4 yield benches cannot simply carry four channels extracted with wire resistance.

What is open
------------

- The extracted channel has not been run with mismatch on its own. On the block it runs with the drawn vcm_ref and, in one study outside CI, with wire resistance (amux4 notes, section Wire resistance on the block). The two misses that this study listed, channel_gap_loss and control_skew, have left the pending list.
- The rppd, the pad's diodes and its secondary are the apad's and are not in these benches apart from the rppd model.
