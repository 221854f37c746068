apad
====

Every amux4 input enters through apad. A bond pad on TopMetal2 carries the pin. Two primary diodes clamp the pad to the rails: dantenna from VSS (anode, the substrate) to PAD, and dpantenna from PAD to VDD (cathode, the N-well). An rppd in series leads from PAD to CORE, and a grounded-gate sg13_lv_nmos on CORE is the secondary clamp. Each diode and the nmos sit in a guard ring of their own. The kit's analog I/O pad was used as a peer for sizes only, and nothing of it is instanced or copied.

``blocks.apad(size=PadSize())`` draws the cell with our own generators and returns it with its SPICE subcircuit. ``xschem/apad.sch`` carries the same devices.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - model
     - nets
     - size
   * - XDN0, XDN1
     - dantenna
     - VSS (anode), PAD
     - w = 28 um, l = 0.78 um each
   * - XDP0, XDP1
     - dpantenna
     - PAD (anode), VDD
     - w = 28 um, l = 0.78 um each
   * - XR1
     - rppd
     - PAD, CORE, bulk VSS
     - w = 2 um, l = 1.1 um (177 Ohm at typ)
   * - XMG
     - sg13_lv_nmos
     - drain CORE, gate, source and bulk VSS
     - w = 8 um, l = 0.5 um, 2 fingers

.. list-table:: Ports
   :header-rows: 1

   * - port
     - metal
     - use
   * - PAD
     - TopMetal2, over the passivation opening
     - bond pad
   * - CORE
     - Metal3, at the core edge
     - to the channel's IN
   * - VDD
     - Metal2 rail at the core edge, right half
     - N-well ring of dpantenna
   * - VSS
     - Metal2 rail at the core edge, left half
     - P+ rings, secondary source and gate

The rppd value is the one that the switch and channel study chose for the Ron and injection budgets (177 Ohm at typ, 192 Ohm at ss_cold).

Layout
------

The cell is 76 um wide and 98.3 um tall. The pad takes the top, the diode row sits under it, and the rppd, the secondary and the rails follow towards the core edge.

- Bond pad. TopMetal2 is 70 um square with a 60 um passivation opening (Pad.aR, Pas.c) and dfpad over the whole pad. TopMetal1 is a 5 um frame under the pad's rim, joined to TopMetal2 by a row of TopVia2 on each side. The vias stand 1.5 um inside the pad's edge (Pad.gR) and outside the opening (Pad.kR). No lower metal and no device lie under the pad (Pad.jR), and fill is kept out by the nofill layers. A full TopMetal1 plate under the opening added 8.7 fF in a trial extraction, and each lower metal would add more, as in the kit's bond pad PCell, which stacks down to Metal3 by default.
- Exit. A 10 um TopMetal1 strap leaves the pad towards the diodes and runs on for more than 7 um (Pad.fR). The nearest diffusion lies 11.5 um from the opening (Pad.d1R).
- Primary diodes. Each diode is two stripes, 28 um by 0.78 um, contacted along their length, and each stripe has its ring on both long sides (a ring with a bar between the stripes). Stripes are 0.5 um from the ring's diffusion (pSD.d for the n diode, pSD.c and pSD.d1 for the p diode). The stripes are marked with Recog.diode, and the dpantenna stripes carry pSD 0.18 um around them. Via stacks from Metal1 to Metal5 run along each stripe, and a Metal5 plate with TopVia1 joins them to the TopMetal1 over the diode row.
- Guard rings. ``prims.ring.draw_ring`` draws a closed ring of tie diffusion, 0.64 um wide with two contact rows and Metal1 over it. A P+ ring has pSD 0.1 um around its diffusion on both sides, and an N-well ring brings its well 0.24 um beyond its outer edge and over the whole inside (NW.e). The rings of the two diodes are tied to the rails by Metal2 straps along the cell's sides.
- rppd. The body is GatPoly 2 um wide under SalBlock over its length of 1.1 um, with PolyRes over the body and SalBlock 0.2 um past the poly on each side (Sal.c). A contact row sits exactly 0.2 um from the SalBlock at each end (Rppd.c). pSD and EXTBlock enclose the poly by 0.18 um (Rppd.b, Rppd.d).
- Secondary. The nmos has its sources on both outer columns and its drain in the middle, so that no CORE metal meets the ring. Its gate bar and sources run to the ring's Metal1, and the ring's bottom side lies over the VSS rail with a row of Via1.

Magic's resistance extraction stops with a crash (exit -11) on this cell, which the sign-off notes warn of for cells with diodes. The cell is therefore extracted with coupling capacitance only (``parasitics = "c"``). The pad's wiring is TopMetal1, TopMetal2 and wide via stacks, so its resistance is small next to the 177 Ohm rppd.

Sizes against the peer
----------------------

.. list-table:: apad and the kit's analog pad
   :header-rows: 1

   * - part
     - apad
     - peer
   * - bond pad
     - 70 um TopMetal2 square, 60 um opening, TopMetal1 frame
     - the kit's bond pad PCell: 80 um octagon, stacked to Metal3 by default
   * - diode to VSS
     - 2 stripes of 28 um by 0.78 um (43.7 um2)
     - 2 stripes of 27.78 um by 1.26 um (70.0 um2)
   * - diode to VDD
     - 2 stripes of 28 um by 0.78 um
     - 2 stripes of 27.78 um by 1.26 um
   * - series resistor
     - rppd 2 um by 1.1 um, 177 Ohm
     - rppd 1 um by 2 um, 587 Ohm
   * - secondary
     - grounded-gate nmos, 8 um by 0.5 um
     - small dantenna, 3.1 um by 0.64 um

The stripe length, which carries the pulse, is the peer's, so a diode that takes the whole 1.33 A pulse carries 23.8 mA per um of stripe, as the peer's does. The stripe width is the smallest that the kit allows for an antenna diode (0.78 um in its schematic device check), which cuts the diode area by 38 % and the diode capacitance by 36 %. The rppd is a third of the peer's, because the Ron budget cannot take more. The secondary therefore sees about three times the peer's current for the same pad voltage, which is why it is an nmos and not a small diode.

Pad capacitance
---------------

The ``padcap`` testbench drives PAD with 1 MHz AC at 0.1, 0.55 and 1.0 V, with CORE on the IN pin of an open tchannel (every switch off, the middle node on VCM through its shunt), as amux4 loads every input that is not being sampled. The figure is the largest of the three levels. It also prints the tchannel's IN alone and the pad alone at 0.55 V.

.. list-table:: pad_capacitance (stretch row, max 200 fF) on the extracted cells at 82444d9, from ``signoff sim signoff/amux4.toml padcap --corner C``
   :header-rows: 1

   * - corner
     - 0.1 V
     - 0.55 V
     - 1.0 V
     - pad alone
     - channel alone
   * - typ
     - 269.0
     - 268.7
     - 274.9
     - 157.9
     - 110.7
   * - tt_cold
     - 264.9
     - 265.1
     - 270.5
     - 154.8
     - 110.2
   * - tt_hot
     - 274.2
     - 273.2
     - 281.6
     - 161.4
     - 111.8
   * - ss_cold
     - 266.4
     - 266.5
     - 271.9
     - 154.9
     - 111.6
   * - ss_hot
     - 276.0
     - 274.9
     - 283.4
     - 161.5
     - 113.4
   * - ff_cold
     - 263.4
     - 263.6
     - 269.1
     - 154.8
     - 108.9
   * - ff_hot
     - 272.5
     - 271.6
     - 279.9
     - 161.4
     - 110.3
   * - sf_cold
     - 264.7
     - 264.9
     - 270.3
     - 154.9
     - 110.0
   * - sf_hot
     - 274.0
     - 273.0
     - 281.3
     - 161.4
     - 111.5
   * - fs_cold
     - 265.1
     - 265.3
     - 270.6
     - 154.8
     - 110.5
   * - fs_hot
     - 274.4
     - 273.4
     - 281.9
     - 161.4
     - 112.1

The row is unmet at every corner, worst 283.4 fF at ss_hot with the pad at 1.0 V, where dpantenna has almost no reverse bias. The split at typ and 0.55 V is:

.. list-table:: Split of the pad capacitance at typ, 0.55 V
   :header-rows: 1

   * - part
     - fF
     - source
   * - bond pad metal (TopMetal2, TopMetal1 frame, exit strap, TopMetal1 over the diodes)
     - 52.9
     - Magic, the pad's top metals extracted alone
   * - other wiring on PAD (diode via stacks, Metal5 plates, rppd landing)
     - 26.6
     - Magic, all of PAD's wiring (79.5 fF) less the line above
   * - primary diodes
     - 70.1
     - hand calculation from the kit's diode model (36.4 fF dantenna, 33.7 fF dpantenna)
   * - rppd and secondary
     - 5.8
     - the schematic's pad alone (75.9 fF) less the diodes
   * - sum, pad alone
     - 155.4
     - against 157.9 fF simulated
   * - channel's IN
     - 110.7
     - padcap
   * - total
     - 268.7
     - padcap

On the schematic at typ the pad alone gives 75.9 fF, which equals the hand calculation of the diodes plus 5.8 fF from the rppd and the nmos drain. The diodes of the peer's size would give 108.8 fF at 0.55 V instead of 70.1 fF.

The stretch row is out of reach with this channel. The channel's IN alone takes 109 to 113 fF, and the diodes at the kit's smallest width take 70 fF, so 200 fF leaves about 17 fF for the bond pad and all wiring, against 25 fF for a bare TopMetal2 pad of this size. The cuts still open are a smaller pad, a pad with no TopMetal1 under it (the TopMetal1 frame, strap and plate add 28.3 fF to the 24.6 fF of a bare TopMetal2 pad in Magic's extraction) and shorter diode stripes, which raise the current per um of stripe above the peer's.

ESD testbench
-------------

The development testbench ``apad_esd`` drives a 2 kV human-body-model pulse into PAD as a current source (1.33 A peak after about 10 ns, decaying with 150 ns), with VSS grounded and VDD held only by 1 nF that starts at 0 V. CORE drives the IN pin of an unpowered tchannel. Both polarities run side by side. The rppd current is read in a replica rppd held at the pad's terminal voltages, because the linear reading (V(PAD) - V(CORE)) / R reads high once the rppd saturates.

.. list-table:: apad_esd peaks at 82444d9 (positive / negative pulse), from ``signoff sim signoff/amux4.toml apad_esd --corner C``
   :header-rows: 1

   * - figure
     - typ
     - ff_hot
     - ss_cold
     - typ, schematic
   * - PAD (V)
     - 265.5 / 245.7
     - 246.6 / 226.3
     - 285.2 / 265.0
     - 249.9 / 240.9
   * - CORE (V)
     - 33.1 / 7.2
     - 32.9 / 7.6
     - 32.8 / 6.3
     - 21.5 / 2.0
   * - rppd (mA)
     - 1167 / 1177
     - 1181 / 1191
     - 1152 / 1164
     - 1176 / 1179
   * - secondary (mA)
     - 81 / 783
     - 82 / 769
     - 76 / 829
     - 24 / 139
   * - dpantenna (mA)
     - 88 / 73
     - 82 / 65
     - 95 / 79
     - 82 / 71
   * - dantenna (mA)
     - 65 / 70
     - 58 / 64
     - 72 / 75
     - 60 / 68
   * - dpantenna, dantenna (mA per um of stripe)
     - 1.58, 1.16 / 1.30, 1.24
     - 1.46, 1.03 / 1.17, 1.14
     - 1.69, 1.28 / 1.42, 1.34
     - 1.46, 1.08 / 1.27, 1.22

These figures show how the kit's models share the current, not how the pad survives the pulse.

- The dantenna and dpantenna models are fitted on antenna test structures for reverse bias and up to about 1 V forward. Their series resistance works out to several kOhm for a pair of stripes, and they have no high-injection, self-heating or failure model. The diodes therefore carry under 0.1 A, and the pad climbs to 230 to 290 V, where the real diodes would clamp it a few volts past the rails.
- The sg13_lv_nmos model has no parasitic npn, so there is no snapback and no second breakdown. Only its junctions conduct, and the negative pulse drives most of its current through the drain diode.
- The rppd model has no self-heating and no fusing, and it warns that the voltage is past its range. Gate oxide breakdown, substrate resistance, latch-up and metal fusing are not in the netlist.

The sizes rest instead on the peer. The primary stripes have the peer's length, so the current per um of stripe under a 2 kV pulse equals the peer's (23.8 mA/um if one diode takes the whole pulse). The secondary sees the pad's clamped voltage through 177 Ohm, so about 30 mA for every 5 V on the pad, which its 8 um drain takes as a forward diode for a negative pulse and in breakdown for a positive one. We have not checked the pad on silicon or with a snapback model, and the kit's 2 kV rating of its own pad does not carry over to these sizes.

The bench uses Gear integration, because the trapezoidal method stopped on a timestep too small at ss_cold on the extracted cells and at typ on the schematic.

Guard rings and their check
---------------------------

Every generator declares the devices that need a ring (``Drawn.ringed``), and ``lonbar.build`` writes the list next to the GDS. In apad these are DN and MG (a P+ ring each) and DP (an N-well ring). No device of the tgate, the arrays, the channel or the logic needs a ring today.

``python -m lonbar.rings`` reads every cell listed in ``signoff/amux4.toml`` and ``signoff/prims.toml`` and counts the declared devices and the closed, contacted rings of the declared kind around them. A ring must be one piece of diffusion with a hole, with no poly across it, contacted under Metal1, and no other declared device may share its holes. A missing or garbled GDS or declaration, a declared device that is not found and a missing Activ layer all fail. ``make test`` and CI run it. At 82444d9 it printed ``rings apad: 3 devices need a ring, 3 in a closed ring of their own`` and ``0 devices need a ring`` for every other cell.

Extraction has no substrate, so this check is the only one that sees a removed ring. The planted fault ``pad_ring_removed`` (tests/faults) lays out the rings of apad but draws none of them, and the check then names DN, DP and MG without a ring.

Not checked
-----------

- The pad's behaviour under a real ESD pulse (see above), and latch-up between the n diode and nearby N-wells. No second ring of the other kind is drawn around the diodes.
- Antenna rules, which signoff does not run.
- The current capacity of the rails and straps under the pulse. They are 3 um of Metal2.
- The pad's wiring resistance, which Magic cannot extract on this cell.
- Bonding and probing, which no tool here can judge.
