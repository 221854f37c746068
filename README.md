# lonbar-cells

lonbar is a Python library of layout primitives for the IHP SG13G2 process (1.2 V CMOS, sg13_lv devices) and of the analog input-path blocks built from them. Every layout is drawn by our own device generators with klayout.db, and every schematic, symbol and testbench is drawn in xschem. The central block is amux4, a clocked 4:1 sampling multiplexer with its own pads, transmission gates with charge-injection dummies, a cross-coupled NOR two-phase generator and cmim ratio arrays.

```python
from lonbar import prims, blocks

tg = prims.tgate(wn=12.0, wp=24.0, l=0.35)   # layout cell and SPICE subcircuit
tg.write_gds("tgate.gds")
print(tg.spice)
```

## Set-up

Two commands build every listed cell and run the tests and sign-off:

```sh
make PDK=ihp-sg13g2 all      # xschem netlists, GDS and LEF of amux4's cells and the primitives into build/
make test                    # own tests, the guard-ring check, then signoff on every configuration
```

The Makefile makes a virtual environment in `.venv` with the package and its test dependencies. The kit is found under `$PDK_ROOT`, and `ihp-sg13g2` is the only kit known. Any other name given as `PDK=` or to the Python API is refused. Note that the shell's `PDK` variable is not read, because it often names the default kit of other tools.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, the specification rows at every corner, mismatch, faults and the lock |
| KLayout (Python module `klayout`) | layout generation |
| xschem | schematics, symbols and testbenches, netlisted headless |
| Magic | LEF abstracts |
| OpenROAD | reads every built LEF with the kit's technology LEF, as a place-and-route flow would |
| ngspice | simulation, run by `signoff` |
| GNU time (`/usr/bin/time`) | the wall and CPU time that each step of `make test` prints |

`signoff` is a tool that the project needs. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which CI prints on every run. A release is cut only when that list is empty.

## Layout

| folder | contents |
|---|---|
| `lonbar/` | kit access (`pdk.py`), drawing helpers, the MOS generator, `prims/` and `blocks/` |
| `xschem/` | schematics, symbols and testbenches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes and the design review |
| `tests/` | own tests, `cases/` (own inputs), `fixtures/` (from elsewhere), `faults/` (planted faults) |

## Cells

| cell | generator | state |
|---|---|---|
| tgate | `prims.tgate` | clean in DRC, LVS, extraction and LEF |
| cap_ratio45 | `prims.cap_ratio(4.5, 48.0)` | clean in DRC, LVS, extraction and LEF, ratio_error met at every corner |
| cap_ratio3 | `prims.cap_ratio(3, 6.0)` | clean in DRC, LVS, extraction and LEF, ratio3_error met at every corner |
| tchannel | `blocks.tchannel` | clean in DRC, LVS, extraction and LEF; one amux4 channel with its drivers, channel_ron and channel_injection met at every corner |
| nonoverlap | `blocks.nonoverlap` | clean in DRC, LVS, extraction and LEF, phase_gap met at every corner at 1.08 V and 1.32 V with EN falling early in phase 1 |
| apad | `blocks.apad` | clean in DRC, LVS, extraction and LEF, every device in its own guard ring; pad_capacitance (a stretch row) unmet at 269 to 283 fF |
| select | `blocks.select` | clean in DRC, LVS, extraction and LEF; latch of SEL1, SEL0 and EN, decode, and the S, SB, H and HB pairs of the four channels |
| vcm_ref | `blocks.vcm_ref` | clean in DRC, LVS, extraction and LEF; rhigh divider with 22.8 pF of cmim at cap bcs, source resistance at most 86.7 kOhm |
| amux4 | `blocks.amux` | clean in DRC, LVS, extraction (coupling capacitance only, see the pending list) and LEF; four pads and channels, select, nonoverlap and vcm_ref in one flat cell, with its typed-out schematic and symbol; ron, isolation, gap and injection met at every corner (the last three at 1.08 V and 1.32 V) |

The rows of amux4 and the other cells of the primitive set are on the pending list until they are measured or drawn. amux4's cells are signed off by `signoff/amux4.toml` and the primitives by `signoff/prims.toml`.

```python
c = prims.cap_ratio(ratio=4.5, unit_um=6.0)   # C1 one unit, C2 three units and a compensating rectangle
```

```python
mux = blocks.amux(channels=4, switch=Switch(12.0, 24.0, finger=4.0), clock=Clock(delay_stages=4, divide=1))
```

`blocks.amux` assembles amux4 from its cells (`from lonbar.blocks.tchannel import Switch` and `from lonbar.blocks import Clock`). `switch` is the output-side tgate of every channel, and the input side (`inside`) and the shunt (`shunt`) follow the switch study unless given. Its defaults give the signed-off amux4, and another channel count is refused in this release.

The MOS generator draws at most 100 fingers and 500 um of total width per device, with gates up to 10 um long, and every generator that draws MOS devices refuses a larger size before it draws anything. A unit slip such as `prims.tgate(wn=1e6)` therefore fails at once with the limit in its message. Refusals print rule values as the layout rules give them (0.30 um).

`make test` also draws eight other tgate sizes, seven other ratio arrays, six inverters, six NAND and NOR gates, two other phase generators and two other pads and runs them through DRC and LVS (`make sizes`), and the own tests run the testbenches' measurements on stand-in cells whose answers are known. The development testbenches (`tgate_ron`, `tgate_inj`, `tchannel_ron`, `tchannel_inj`, `tchannel_leak`, `tchannel_iso`, `en_stop`, `nonoverlap_power`, `runt`, `apad_esd`, `decode_inj`, `skew_sweep`, `decode_skew`, `decode_en`, `vcm_ref`, `channel_inj_idle`) are run with `signoff sim signoff/amux4.toml BENCH --corner CORNER`. Their figures are in `doc/tgate.rst`, `doc/switch_study.rst`, `doc/nonoverlap.rst`, `doc/apad.rst` and `doc/amux4.rst`, and the arrays are described in `doc/cap_ratio.rst`.

`make study JOBS=N` runs the pre-layout switch and channel study (`study/switch.py`) on the kit's models, one thread per ngspice run, outside CI. It took about 10 minutes on three threads at commit dc089a6 and writes its CSV files under `build/study/switch`.

`make study-nonoverlap JOBS=N` sweeps the delay chain before layout and runs the phasegap, runt, en_stop and nonoverlap_power testbenches on the extracted nonoverlap at every corner and both supplies (`study/nonoverlap.py`, outside CI). It took about 25 minutes on eight threads at commit 677c0ec. It writes its CSV files under `build/study/nonoverlap`.

`make study-control JOBS=N` runs the pair candidates before layout (`study/pairs.py`), the five control testbenches on the extracted channel, select cell, nonoverlap and vcm_ref at every corner and both supplies (`study/control.py`), and times one run of each planned amux4 bench shape on a stand-in of extracted cells (`study/bench_cost.py`), all outside CI. It writes under `build/study/`.

Two amux4 studies run outside CI on the gap and inj runs that `signoff sim signoff/amux4.toml gap inj --corner ff_cold,fs_hot --at vdd=1.32` leaves in `build/signoff/amux4.sim.gap+inj`. `study/gap_by_hand.py --run FOLDER` writes one gap run's waveforms and reads channel 0's gaps and the first phase gaps again with its own crossing search. `study/amux4_rc.py --jobs N` extracts amux4 with wire resistance and without Recog.diode (as `study/amux4_rails.py` does), runs gap and inj at ff_cold and fs_hot on that netlist, on the same netlist with its wires shorted and on signoff's netlist, and prints the figures and CPU time of each. Its twelve runs took 50 to 215 CPU seconds each at commit 6e41f32.

## Guard rings

Every generator lists the devices that need a guard ring in `Drawn.ringed`, as `Ringed(name, ring, box)` entries. A `p` ring is a P+ substrate ring (for an n+ diode or an nmos) and an `n` ring is an N-well ring of N+ ties (for a p+ diode). The box holds the device's Activ and none of its ring, in the cell's final coordinates. Only merged Activ that lies wholly inside the box is taken as the device, so a box may cross the bar of a ring whose two holes hold one device. `lonbar.build` writes the list next to the GDS as `build/gds/CELL.rings`, one line `rings CELL` and then `NAME KIND X1 Y1 X2 Y2` in um per device.

`make rings` runs `python -m lonbar.rings` on both configurations before sign-off in `make test`, and it reads only the built files. A device is counted as ringed when all of its Activ lies in the holes of one merged Activ polygon that:

- is P+ outside NWell for a `p` ring, or N+ inside NWell for an `n` ring,
- carries at least one contact under Metal1,
- holds no other declared device.

A gap of one grid step leaves the merged Activ without a hole, and poly across a ring cuts its diffusion, so both open the ring. A missing or unreadable GDS or `.rings` file, a declared device with no Activ in its box and a GDS without Activ fail the check, as does any open or shared ring.

## Own layout checks

`make own-checks` (part of `make test`) runs `python -m lonbar.rules` on both configurations, and `make sizes` runs it on the other sizes. It measures two of the kit's rules in our own scripts beside signoff's DRC: LU.b, the worst distance from N+ outside an N-well to a substrate tie (at most 20 um), and the spacing beside wide metal (M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5, TM2.bR on TopMetal2), as the worst margin per rule. Each figure is printed with its place, and the figures of the listed cells are in `doc/own_checks.rst`.

## LEF

Magic writes the LEF abstracts, and `lonbar/magic/lef.tcl` drops the NOWIREEXTENSIONATPIN statement that Magic still puts in a version 5.7 header, since LEF 5.6 made it obsolete. `make lefread` (part of `make test`) runs `python -m lonbar.lefread` on both configurations. It reads the kit's `sg13g2_tech.lef` and then each listed cell's LEF into OpenROAD, one run per cell, and fails on any warning or error, on any line of OpenROAD's output that it does not know, on a missing file or reader, and on a LEF that holds no MACRO of the cell's name. This is a reading of the LEF as a user's flow takes it, beside signoff's own lef check.
