Second review of the plan
=========================

The cases below came from a reading of the plan and the specification. Each
one that held is kept here with what the project does about it. None of the
three could be simulated on the DAC itself yet, because ``dac8``, its step
bench and its SNDR bench are not built. The arithmetic of each case was
recomputed while it was entered, and the third case is simulated on the unit
cell.

Switching-edge errors under DWA
-------------------------------

With data-weighted averaging, ``min(v, 8 - v)`` units turn on and as many turn
off in each sample of code ``v``. When the on and off edges of a unit differ
by a skew ``t``, every transition adds ``t/Ts`` of one unit's charge, so the
error follows ``4 - |x|`` for a signal ``x`` in units about mid-scale. That is a
rectified signal, whose second harmonic is ``4/(3 pi) = 0.424`` of its peak.
For the -3 dBFS tone (2.83 units peak) and ``Ts = 325.5 ns`` a skew of 1 ns gives
``0.424 / 325.5``, that is -58 dBc, and 0.14 ns gives -75 dBc. A bench that feeds
the loop with DC unit currents and ideal pulses cannot see it, while every
row of the specification passes.

The case holds for the plan. The SNDR bench is not built yet, so the rule
stands in its open item on ``signoff/pending``: the bench must take each
extracted unit's turn-on and turn-off charge over one sample, with ``sel``
driven by the DWA registers' own edges, and add it for each transition in the
loop, held to the same limits. The step bench, also not built yet, must report
both edges of every unit so that the skew is known.

Common-mode current of the outputs
----------------------------------

The eight units only source current, so the two outputs carry 80 uA in all,
40 uA each at mid-scale. The integrator's feedback capacitors carry no DC, so
without a sink the current leaves through the input resistors and lifts the
virtual grounds. With inputs at 0.6 V and 0.3 V peak on each side the resistors
are 7.5 kohm, and the virtual grounds sit near 0.9 V, above the 0.7 V that the
DAC's compliance row allows.

The case holds for the plan. The sink belongs to the first integrator, which
is phase 2 work and not built yet. Its open item on ``signoff/pending`` states
the rule: a sink of four unit currents (40 uA) at each virtual ground, an NMOS
mirror biased from the same reference as the DAC's bias mirror, so that it
tracks the unit current over the corners. The port table of the DAC in
``docs/dac.md`` names that block.

A unit that never reaches outn
------------------------------

A unit whose outn switch never turns on still delivers 10 uA into outp with
``sel`` at 1, so a set of benches that measures only outp passes the unit
current, compliance, mismatch and SNDR rows. The converter would then carry
half its differential range and a common-mode current that moves with the code.

The case holds for the plan. The unit bench now measures both outputs: the
unit current with outp at 0.6 V and ``sel`` at 1, and again with outn at 0.6 V
and ``sel`` at 0, and the compliance sweep on each output. Both are printed
under the same figure names, so the project's rows ``unit_cell_current`` and
``unit_cell_compliance`` hold both outputs to the same limits. The fault
``outn_gate_on_selb`` of ``signoff/dac.toml`` wires the gate of the outn switch
onto ``selb`` in both the schematic and the layout. LVS still passes on that
copy, and the row ``unit_cell_current`` catches it, because the current into
outn with ``sel`` at 0 drops from 10 uA to below 1 nA. The dc, mismatch
and SNDR benches of ``dac8`` are not built yet, and their open items on
``signoff/pending`` carry the same rule: measure every unit at outn with its
``sel`` at 0, hold it to the same limits, and use both currents in the loop.
