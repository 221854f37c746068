amux4
=====

amux4 is a clocked 4:1 sampling multiplexer. During phase 1 the selected channel connects its pad to OUT, and during phase 2 every channel is open and OUT holds its sample. So far the tgate, the ratio array cap_ratio45, one channel (tchannel), the phase generator (nonoverlap), the input pad (apad), the control (select) and the mid-supply reference (vcm_ref) are drawn. The rules below bind the parts that are not assembled yet, and each stays on the pending list as a ``lonbar:miss`` row until a bench or row runs it.

Channel
-------

Each channel is the cell tchannel (switch study notes). The switch study leaves these requirements on the rest of amux4.

- The phase generator and the decode give S and H of a channel at least 0.3 ns apart at the cell's pins plus what the channel's drivers take, which before layout is 0.035 ns (ff_cold, 1.32 V) to 0.164 ns (ss_hot, 1.08 V) at S falling. Pending row: ``lonbar:miss:channel_gap_loss``.
- S and SB arrive at the cell's pins inside the skew window of section Skew window below. The select cell answers this on the extracted cells (section Control).
- S and H are never high together, including at power-up, and the shunt is closed (H high) in every state except phase 1 of the selected channel.
- vcm_ref has a source resistance of at most 100 kOhm and at least 20 pF of decoupling. Each opening takes up to 323 fC from VCM (section VCM reference).
- The apad carries an rppd of w = 2 um and l = 1.1 um (177 Ohm at typ), and its secondary protection is sized for the ESD current that so small a resistor lets through.
- The supply grid from each channel to the pads stays below about 1 Ohm; one channel draws 10 mA to 15 mA at its gate edges.

Supply range
------------

The corners of the specification are at VDD 1.08 V, while the supply port allows 1.08 V to 1.32 V. The locked gap, phase_gap and injection rows also run at 1.32 V at every corner, against the same limits, so the delay chain and the dummies are sized at both ends of the range. On the tgate alone the injection step at 0.1 V grows by 17 % to 28 % from 1.08 V to 1.32 V (tgate notes, section Injection). The locked isolation and off_leakage rows now run at 1.08 V and 1.32 V as well. Their benches wait for amux4.

EN
--

Raw EN low sets the clock divider to its phase 2 state at once. The NOR generator then ends phase 1 with its normal gap, every series switch opens, and the select latch takes EN low in the phase 2 that follows. Only EN rising waits for phase 2, so a new channel never closes inside a phase 1. With CLK stopped in phase 1 (as in the Ron testbench) or at power-up before CLK runs, EN low must still open every channel. nonoverlap does its part at every corner and both supplies, however early in phase 1 EN falls (nonoverlap notes, sections EN falling early in phase 1 and EN sequence). The select latch takes EN with SEL1 and SEL0, and the decode_en bench below runs the whole sequence on the extracted nonoverlap and select cell.

Phase outputs
-------------

PH1, PH1B, PH2 and PH2B are each specified for 0.25 pF, the gates of a usual switched-capacitor stage of eight small tgates. The phase_gap row puts that load on all four outputs and measures PH1 and PH1B against PH2 and PH2B. It is met at every corner and both supplies, with 0.446 ns at ff_cold and 1.32 V the smallest at commit 677c0ec (nonoverlap notes). The gap row of amux4 will add the channel gates.

Switched-capacitor reference
----------------------------

The reference of the sc_resistor row is T(1/C1 + 1/C2) with C1 and C2 measured on a second, separate cap_ratio45 in the same deck, not the capacitance at OUT and N2, which absorbs OUT's parasitics. C2 (the 4.5 side) faces OUT and C1 faces N2, which only the small switch S2 touches, so OUT's other capacitance is divided by C2 and weighted by C1/(C1 + C2). cap_ratio45 is drawn with a 48 um unit for this, which leaves a parasitic error of about 0.84 % + 0.26 % at cap bcs with 0.65 pF on OUT and 10 fF on N2 (cap_ratio notes). The bench itself is open under the pending row ``amux4:spec:sc_resistor``.
