cap_ratio
=========

The ratio arrays are the capacitor side of the switched-capacitor resistor, where the precision of a ratio comes from the layout and not from the absolute value. A ratio C2/C1 = K + delta is built from square units of side b, following *Integrated Filters (lecture notes)*, sections Realising C and Layout strategy. C1 is one unit. C2 is K - 1 units and one rectangle of c by d with

    c = b (1 + delta + sqrt(delta^2 + delta)),   d = b (1 + delta - sqrt(delta^2 + delta))

so that the rectangle's area and perimeter are both 1 + delta times a unit's. The kit's cap_cmim has an area term (1.5 fF/um2 at typ) and a perimeter term (0.04 fF/um), and an undercut moves every edge by the same amount, so both scale with the ratio. An integer ratio is K plain units. Sides are snapped to the 5 nm grid, which moves the ratio by less than 0.01 % at b = 6 um.

``prims.cap_ratio(ratio, unit_um=6.0, name=None)`` draws the array with our own code and returns the cell with its SPICE subcircuit. Two arrays are signed off.

.. list-table:: Signed-off arrays
   :header-rows: 1

   * - cell
     - ratio
     - unit
     - C1
     - C2
     - configuration
   * - cap_ratio45
     - 4.5
     - 48 um
     - one unit, 3463.7 fF
     - three units and a 113.57 by 30.43 um rectangle, 15586.3 fF
     - amux4
   * - cap_ratio3
     - 3
     - 6 um
     - one unit, 54.96 fF
     - three units, 164.88 fF
     - prims

The capacitances are the kit's model at typ for the drawn MIM, before any routing.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - function
   * - C1T
     - TopMetal1
     - top plate of C1, on the routing rectangle above the array
   * - C2T
     - TopMetal1
     - top plate of C2, on the bar below the array
   * - B
     - Metal5
     - common bottom plate, which also carries the dummies
   * - VSS
     - Metal1
     - substrate tie on the left of the bottom plate

The 48 um unit
--------------

In the switched-capacitor bench C2 faces amux4's OUT and C1 faces N2, which only the small switch S2 touches. Other capacitance on OUT (Cp_out) and on N2 (Cp_n2) then moves the resistance by about (Cp_out / C2) C1/(C1 + C2) + (Cp_n2 / C1) C2/(C1 + C2). The open output-side tgates alone put 435 fF to 649 fF on OUT before layout, so 0.65 pF is budgeted. At cap bcs (0.9 times the area term) a 48 um unit gives C1 = 3.12 pF and C2 = 14.0 pF, and the error is 0.84 % + 0.26 % with 10 fF on N2, which leaves 0.9 % of the 2 % limit for injection, leakage and settling. A 36 um unit would take 1.9 % at ff_cold, and the other orientation (C1 on OUT) would need C1 above 20 pF. ``test_sc_unit_budget`` in ``tests/test_review_cases.py`` repeats this arithmetic. The unit (2304 um2) and the rectangle (3456 um2) stay inside MIM.g, so each piece is one device.

The API keeps a 6 um default unit, and cap_ratio3 uses it.

Layout
------

The pieces stand in one row at a 4 um MIM gap, in the order that brings C1's centre nearest the area centroid of C2. A dummy ring surrounds the row: a 6 um row of dummy MIM above and below, a 6 um column at each end, and filler MIM above a piece that is lower than the row. The dummy rows open a 3 um channel over and under every piece, used or not, so every piece sees MIM at the same distance on every edge. Every dummy piece is a device of its own inside MIM.g, and its top plate is joined to B through a Vmim, a TopMetal1 stub and a TopVia1 outside its MIM. The dummies therefore have both plates on B, and LVS drops them as shorted devices.

- Top plates are TopMetal1, inset 2 um into their MIM, so the plates of two neighbouring pieces stand 8 um apart, which is the side halo of Magic's extraction. A unit too small for the inset gets a 1.64 um square plate at its centre. Vmim cuts sit on the pitch of the kit's cmim cell (0.42 um cuts, 0.84 um space).
- Every piece has exactly one strap, a 1.64 um TopMetal1 line from its plate through the channel of the dummy row. C1's strap leaves upwards and the C2 straps leave downwards, so the routes never cross, and each strap sees the same surroundings.
- The C2 straps end on a bar 8.5 um below the bottom plate. C1's strap ends on a rectangle 8.5 um above it whose area and perimeter are the bar's divided by the ratio. Both lie over bare substrate with nothing else within the side halo, so extraction loads C1T and C2T in proportion, in the same way as the compensated rectangle does for the MIM.
- The bottom plate is one Metal5 sheet that encloses every MIM by 2.5 um, and the substrate tie runs 3 um to its left.

.. list-table:: Rules taken from the SG13G2 layout rules
   :header-rows: 1

   * - rule
     - value
     - where
   * - MIM.a, MIM.f
     - 1.14 um width, 1.30 um2 area
     - smallest unit (1.145 um) and every dummy piece
   * - MIM.b
     - 0.60 um
     - MIM gap, drawn as 4 um
   * - MIM.c
     - 0.60 um
     - bottom plate around the MIM, drawn as 2.5 um
   * - MIM.d
     - 0.36 um
     - MIM around Vmim, 0.5 um at the dummy ties
   * - MIM.e
     - 0.60 um
     - strap to the MIM of a dummy row, 0.68 um in the 3 um channel
   * - MIM.g
     - 5625 um2
     - every piece, active or dummy
   * - TM1.a, TM1.b
     - 1.64 um
     - straps, plates and stubs
   * - TV1.a, TV1.c, TV1.d
     - 0.42 um, 0.10 um, 0.42 um
     - Vmim and TopVia1 cuts and their enclosures

The generator refuses a ratio below 1, a unit or rectangle that breaks MIM.a, MIM.f or MIM.g, more than 16 pieces (a ratio of 16 or more), NaN and any argument that is not a number, with the rule and its value in the message. The row order in cap_ratio45 is rectangle, C2, C1, C2, C2, which puts C1's centre 22.5 um from C2's centroid along the row and 2.9 um across it. In cap_ratio3 (C2, C1, C2, C2) the offset is 6.7 um. A two-dimensional arrangement can do better for cap_ratio45 but needs routes that cross, and we have not drawn one.

Sign-off
--------

``signoff run signoff/amux4.toml`` and ``signoff run signoff/prims.toml`` at commit 67e658c passed drc, lvs, pex (with wire resistance) and lef for both arrays. LVS compares 2304 um2 of MIM on C1 against 10368 um2 on C2 for cap_ratio45, and 36 against 108 um2 for cap_ratio3. cap_ratio45 is 349.97 by 93.32 um with 290.9 fF of wiring capacitance, and cap_ratio3 is 64.40 by 51.52 um with 40.0 fF. The prims configuration ends SIGNOFF PASS.

The testbenches ``xschem/tb_cap_ratio45.sch`` and ``xschem/tb_cap_ratio3.sch`` hold two copies of their array. One is driven by 1 V at 1 MHz on C1T and the other on C2T, with every other terminal at ground. C1 and C2 are the imaginary part of each source current over 2 pi f, and the error is the magnitude of C2/(K C1) - 1.

.. list-table:: Ratio error after extraction, every corner met (runs at commit 67e658c)
   :header-rows: 1

   * - row
     - limit
     - typ
     - worst
     - range over 11 corners
   * - ratio_error (cap_ratio45)
     - 0.2 %
     - 0.0092 %
     - 0.0102 % at ff_cold
     - 0.0085 % to 0.0102 %
   * - ratio3_error (cap_ratio3)
     - 0.2 %
     - 0.0018 %
     - 0.0020 % at ff_cold
     - 0.0016 % to 0.0020 %

The remaining error of cap_ratio45 comes from its four straps against the 4.5 that would scale, about 0.5 of a strap's capacitance over C2.

Against the kit's model
-----------------------

``signoff sim signoff/amux4.toml ratio --corner typ`` and ``signoff sim signoff/prims.toml ratio3 --corner typ`` at commit 67e658c give the extracted capacitances below, beside a hand calculation of the drawn MIM with 1.5 fF/um2 and 0.04 fF/um. ``test_extracted_bench_against_hand_calculation`` in ``tests/test_cap_ratio.py`` runs the same comparison in CI, within 1 % for cap_ratio45 and 10 % for cap_ratio3, which catches a factor of 2 and swapped plates.

.. list-table:: C1 and C2 at typ in fF
   :header-rows: 1

   * - cell
     - C1, kit model
     - C1 extracted
     - C2, kit model
     - C2 extracted
   * - cap_ratio45
     - 3463.7
     - 3479.1 (+0.45 %)
     - 15586.3
     - 15655 (+0.44 %)
   * - cap_ratio3
     - 54.96
     - 59.74 (+8.7 %)
     - 164.88
     - 179.22 (+8.7 %)

The excess is the straps and routes, which are the same share of both plates by construction. At ss_cold the extracted C1 of cap_ratio45 is 3823.8 fF and at ff_cold 3132.8 fF.

The fault open_unit_strap (``tests/faults/open_unit_strap.patch``) leaves out the strap of one C2 unit in the generator. signoff builds the GDS again and lvs:cap_ratio45 fails with one unit's top plate on a net of its own.

What was not checked
--------------------

- The proportional routing holds for the extraction that signoff runs, which models TopMetal1 over substrate by an area and a perimeter term within an 8 um halo. No field solver was run.
- The ratio rows run without mismatch. The kit's cmim mismatch model was not simulated for either array.
- Gradients across the array are not modelled, so the centroid offsets above are not reflected in any figure.
- Density rules run only on cells with ``density = true``, and the arrays are not finished tiles. The recommended total MIM per chip (MIM.gR, 174800 um2) holds for two cap_ratio45 arrays, which carry about 18700 um2 of MIM each with their dummies.
- ``make sizes`` draws seven other arrays (4.5 at 6 um, 3 at 1.145 um, 3.05 at 10 um, 2.95 at 20 um, 1 at 12 um, 1.5 at 61.2 um and 15.5 at 6 um) and runs them through DRC and LVS, but no ratio bench runs on them.
