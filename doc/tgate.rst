tgate
=====

The tgate is the switch of every amux4 channel. An sg13_lv_nmos and an sg13_lv_pmos conduct in parallel between A and B, and each terminal carries half-size dummies whose source and drain are shorted to it. The dummy gates are driven from the complementary signal, so a dummy turns on as its switch turns off and takes up half of the switch's channel charge on its side. The switch is bidirectional, so both sides are compensated.

``prims.tgate(wn, wp, l, finger, dummies)`` draws the cell with our own MOS generator and returns it with its SPICE subcircuit. The signed-off cell takes the defaults below, and ``xschem/tgate.sch`` carries the same sizes.

.. list-table:: Devices of the signed-off tgate (l = 0.35 um, 5 um fingers)
   :header-rows: 1

   * - device
     - model
     - d, g, s, b
     - w
     - fingers
   * - MN
     - sg13_lv_nmos
     - A, G, B, VSS
     - 20 um
     - 4
   * - MP
     - sg13_lv_pmos
     - A, GB, B, VDD
     - 40 um
     - 8
   * - MNDA, MNDB
     - sg13_lv_nmos
     - A (B), GB, A (B), VSS
     - 10 um
     - 2
   * - MPDA, MPDB
     - sg13_lv_pmos
     - A (B), G, A (B), VDD
     - 20 um
     - 4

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

The nmos devices form the lower row and the pmos devices the upper row, each as dummy, switch, dummy from the A side to the B side. Every device has its own diffusion, with contacted source and drain columns between the fingers and a contacted poly bar on the side away from the other row. Two Metal2 buses run over the diffusion of each row: the upper one collects A and the lower one B, with a via stack on every column that belongs to them. The gate bars reach Metal2 lines outside the rows. Four Metal3 rails (A and G on the left, GB and B on the right) join the rows and carry the port labels.

- Rules are taken from the SG13G2 layout rules and cited by name in ``lonbar/mos.py`` (Act, Gat, Cnt, M1, Mn, Vn, pSD and NW groups). Layer numbers are read from the kit's layer table.
- Every coordinate is on the 5 nm grid, and the generator refuses a size whose finger width is off the grid.
- The generator needs a finger of at least 0.30 um for a contact and at least 1.2 um on the widest finger of each row for the two buses.
- Six other sizes (l from 0.13 um to 0.35 um, fingers from 1.2 um to 10 um, unequal halves and no dummies) are drawn by ``tests/cases/sizes.py`` and run through DRC and LVS by ``make sizes`` in CI, so that a resized default is drawn clean too.

Sign-off
--------

``signoff run signoff/amux4.toml`` at commit c44a3d6 passed drc, lvs, pex and lef for the tgate. LVS matched 6 devices and 6 ports. The cell is 18.66 um by 14.94 um (278.78 um2). Extraction with wire resistance (``parasitics = "rc"``) gave 40.18 fF of wiring capacitance and 66 resistors.

On-resistance
-------------

The testbench ``xschem/tb_tgate_ron.sch`` closes the switch (G at VDD, GB at 0), sweeps A from 0.1 V to 1.0 V in 0.05 V steps, and draws 10 uA out of B and then drives 10 uA into it. Ron is the drop over 10 uA. The spot values are the mean of both directions, and the maximum is taken over both. The runs below are ``signoff sim signoff/amux4.toml tgate_ron --corner C`` at commit c44a3d6, on the extracted netlist and with ``--schematic``, at VDD 1.08 V.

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
     - 84.0
     - 122.0
     - 276.7
     - 359.3
     - 177.3
     - 359.9 (0.70 V)
   * - typ, schematic
     - 75.9
     - 114.0
     - 271.6
     - 354.2
     - 170.7
     - 354.8 (0.70 V)
   * - ss_cold, extracted
     - 71.0
     - 114.8
     - 513.0
     - 505.3
     - 165.7
     - 687.6 (0.60 V)
   * - ss_cold, schematic
     - 63.0
     - 106.8
     - 507.3
     - 497.7
     - 159.1
     - 683.9 (0.60 V)

The wiring adds 4 Ohm to 8 Ohm, most at low input, where the nmos carries the current.

The plan gives 607 Ohm at ss_cold before layout for the same sizes. The extracted figure is 687.6 Ohm, 13 % higher, which is inside the 20 % that needs no further account. We could not reproduce 607 Ohm with the kit's models at 1.08 V, ss and -40 C. The deck ``tests/cases/ron_pair_step.sp`` sweeps the bare nmos and pmos pair in 0.01 V steps in ngspice 45 and gives 702 Ohm with the drawn fingers, so the 0.05 V sweep misses about 2.6 % of the peak between 0.55 V and 0.65 V. With one finger per device the same deck gives 4.3 kOhm, because the kit's pmos model loses most of its drive in a single 40 um finger (323 Ohm against 159 Ohm at 1.0 V input). The finger width therefore stays part of the switch study.

At 690 Ohm to 700 Ohm per tgate the T channel's Ron budget (two tgates, 0.38 kOhm of rppd and 0.05 kOhm of wiring) comes to about 1.83 kOhm. That leaves 0.17 kOhm of margin against 2 kOhm instead of the planned 0.36 kOhm, and the switch and channel study must size the series pair with that figure.

Injection
---------

The testbench ``xschem/tb_tgate_inj.sch`` holds 1 pF on B, drives A from an ideal source at ``vin`` through 350 Ohm (the pad's rppd as an ideal resistor), and opens the switch with 100 ps edges at 10 ns. The step is v(B) at 15.1 ns minus the input. The runs are ``signoff sim signoff/amux4.toml tgate_inj --corner C --at vdd=1.08,1.32`` at commit a272394, at vin = 0.1 V.

.. list-table:: Injection step in mV at vin = 0.1 V
   :header-rows: 1

   * - corner, netlist
     - VDD 1.08 V
     - VDD 1.32 V
   * - typ, extracted
     - -4.04
     - -5.17
   * - typ, schematic
     - -4.99
     - -6.08
   * - ff_cold, extracted
     - -4.92
     - -5.74
   * - ff_cold, schematic
     - -5.86
     - -6.55

A single tgate with half-size dummies behind the rppd misses the 2 mV limit by a factor of two, as the design review found for the 10/20 um switch. The channel therefore does not rely on the dummies alone. The step also grows by 17 % to 28 % from 1.08 V to 1.32 V, so the injection limit must be held at the top of the supply range too. The extracted cell gives about 1 mV less than the schematic. The extra overlap and junction capacitance on A and B in the extracted netlist is a likely cause, which we have not isolated yet.
