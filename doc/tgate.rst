tgate
=====

The tgate is the switch of every amux4 channel. An sg13_lv_nmos and an sg13_lv_pmos conduct in parallel between A and B, and each terminal carries half-size dummies whose source and drain are shorted to it. The dummy gates are driven from the complementary signal, so a dummy turns on as its switch turns off and takes up half of the switch's channel charge on its side. The switch is bidirectional, so both sides are compensated.

``prims.tgate(wn, wp, l, finger, dummies)`` draws the cell with our own MOS generator and returns it with its SPICE subcircuit. ``dummies`` is ``True`` (both terminals), ``False``, ``"A"`` or ``"B"``. The signed-off cell takes the defaults below, which are the output-side switch of the T channel (switch study notes), and ``xschem/tgate.sch`` carries the same sizes. The input-side switch and the shunt are drawn inside tchannel.

.. list-table:: Devices of the signed-off tgate (l = 0.35 um, 4 um fingers)
   :header-rows: 1

   * - device
     - model
     - d, g, s, b
     - w
     - fingers
   * - MN
     - sg13_lv_nmos
     - A, G, B, VSS
     - 12 um
     - 3
   * - MP
     - sg13_lv_pmos
     - A, GB, B, VDD
     - 24 um
     - 6
   * - MNDA, MNDB
     - sg13_lv_nmos
     - A (B), GB, A (B), VSS
     - 6 um
     - 2
   * - MPDA, MPDB
     - sg13_lv_pmos
     - A (B), G, A (B), VDD
     - 12 um
     - 3

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - function
   * - A, B
     - Metal3
     - switch terminals
   * - G, GB
     - Metal3
     - nmos gate and pmos gate (switch closed with G high)
   * - VDD
     - Metal1
     - N-well tie along the top edge
   * - VSS
     - Metal1
     - substrate tie along the bottom edge

Layout
------

The nmos devices form the lower row and the pmos devices the upper row, each as dummy, switch, dummy from the A side to the B side. Every device has its own diffusion, with contacted source and drain columns between the fingers and a contacted poly bar on the side away from the other row. Two Metal2 buses run along the edges of each row's diffusion, A along the upper edge and B along the lower one, with a via on every column that belongs to them. The gate bars reach Metal2 lines outside the rows. Four Metal3 rails (A and G on the left, GB and B on the right) join the rows and carry the port labels.

The layout keeps the capacitance between A and B small, because in the T channel the middle node's swing to VCM couples into OUT through it (switch study notes, section Layout of the output side).

- The switch devices are contacted over 40 % of each finger only, the A columns at the upper end next to the A bus and the B columns at the lower end next to the B bus, so the drain and source metal never face each other. Fingers below 2 um keep full-length contacts.
- Each bus is at most 0.6 um high and ends over the last column of its own net, so it does not run over the other terminal's dummies.
- The terminal rails stand 1.2 um from the gate rails.

With these three measures the extracted A-B capacitance of the signed-off cell fell from 6.97 fF to 0.76 fF (``signoff extract`` at commits 869d826 and dc089a6, summed over the coupling capacitors of the extracted netlist). Magic's extraction has no resistance for silicided diffusion, so the longer path in the diffusion of the staggered columns is not in the extracted Ron. At an assumed 10 Ohm per square it adds about 10 Ohm to the nmos and 5 Ohm to the pmos: a finger's current reaches its contacts through 2.4 um of uncontacted column on each side, which for current spread evenly along the finger is 0.6 squared times a third of that column's resistance. Each device carries part of the current in parallel with the other, so the largest Ron at ss_cold (1213 Ohm) moves by less than 1 %. The kit's files on this machine give no sheet resistance for silicided Activ, so that value is an assumption.

- Rules are taken from the SG13G2 layout rules and cited by name in ``lonbar/mos.py`` (Act, Gat, Cnt, M1, Mn, Vn, pSD and NW groups). Layer numbers are read from the kit's layer table.
- Every coordinate is on the 5 nm grid, and the generator refuses a size whose finger width is off the grid.
- The generator needs a finger of at least 0.30 um for a contact and at least 1.2 um on the widest finger of each row for the two buses.
- Eight other sizes (l from 0.13 um to 0.35 um, fingers from 1.2 um to 10 um, unequal halves, no dummies and dummies on one side) are drawn by ``tests/cases/sizes.py`` and run through DRC and LVS by ``make sizes`` in CI, so that a resized default is drawn clean too.

Sign-off
--------

``signoff run signoff/amux4.toml`` at commit dc089a6 passed drc, lvs, pex and lef for the tgate. LVS matched 6 devices and 6 ports. The cell is 17.34 um by 12.94 um (224.38 um2). Extraction with wire resistance (``parasitics = "rc"``) gave 19.45 fF of wiring capacitance and 57 resistors.

On-resistance
-------------

The testbench ``xschem/tb_tgate_ron.sch`` closes the switch (G at VDD, GB at 0), sweeps A from 0.1 V to 1.0 V in 0.05 V steps, and draws 10 uA out of B and then drives 10 uA into it. Ron is the drop over 10 uA. The spot values are the mean of both directions, and the maximum is taken over both. The runs below are ``signoff sim signoff/amux4.toml tgate_ron --corner C`` at commit dc089a6, on the extracted netlist and with ``--schematic``, at VDD 1.08 V.

.. list-table:: Ron in Ohm
   :header-rows: 1

   * - corner, netlist
     - 0.1 V
     - 0.3 V
     - 0.55 V
     - 0.7 V
     - 1.0 V
     - largest (at)
   * - typ, extracted
     - 162.9
     - 228.2
     - 487.9
     - 616.6
     - 310.7
     - 618.5 (0.70 V)
   * - typ, schematic
     - 128.0
     - 193.3
     - 465.9
     - 594.3
     - 282.1
     - 598.7 (0.65 V)
   * - ss_cold, extracted
     - 141.5
     - 217.3
     - 898.2
     - 838.9
     - 287.9
     - 1213.1 (0.60 V)
   * - ss_cold, schematic
     - 106.7
     - 182.4
     - 899.4
     - 806.3
     - 263.0
     - 1203.9 (0.60 V)

The wiring adds up to 35 Ohm at low input, where the nmos carries the current, and 9 Ohm (ss_cold) to 20 Ohm (typ) at the largest Ron.

The earlier default, 20/40 um with 5 um fingers, gave 687.6 Ohm at ss_cold on the extracted cell at commit c44a3d6 against the 607 Ohm of the plan. We could not reproduce 607 Ohm with the kit's models at 1.08 V, ss and -40 C. The deck ``tests/cases/ron_pair_step.sp`` sweeps that bare nmos and pmos pair in 0.01 V steps in ngspice 45 and gives 702 Ohm with the drawn fingers, so the 0.05 V sweep misses about 2.6 % of the peak between 0.55 V and 0.65 V. With one finger per device the same deck gives 4.3 kOhm, because the kit's pmos model loses most of its drive in a single 40 um finger (323 Ohm against 159 Ohm at 1.0 V input). The switch study therefore kept the finger width as one of its variables.

Injection
---------

The testbench ``xschem/tb_tgate_inj.sch`` holds 1 pF on B, drives A from an ideal source at ``vin`` through 350 Ohm (an ideal resistor in place of the pad's rppd), and opens the switch with 100 ps edges at 10 ns. The step is v(B) at 15.1 ns minus the input. The runs are ``signoff sim signoff/amux4.toml tgate_inj --corner C --at vdd=1.08,1.32`` at commit dc089a6, at vin = 0.1 V.

.. list-table:: Injection step in mV at vin = 0.1 V
   :header-rows: 1

   * - corner, netlist
     - VDD 1.08 V
     - VDD 1.32 V
   * - typ, extracted
     - -2.42
     - -3.17
   * - typ, schematic
     - -3.36
     - -4.28
   * - ff_cold, extracted
     - -2.98
     - -3.58
   * - ff_cold, schematic
     - -4.00
     - -4.70

A single tgate with half-size dummies behind an ideal gate edge and 350 Ohm misses the 2 mV limit, as the design review found for the 10/20 um switch and as the 20/40 um default did (-4.04 mV to -5.74 mV at commit a272394). The channel therefore does not rely on the dummies alone. The step grows by 20 % to 31 % from 1.08 V to 1.32 V. The extracted cell gives about 1 mV less than the schematic; the extra overlap and junction capacitance on A and B in the extracted netlist is a likely cause, which we have not isolated.
