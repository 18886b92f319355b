=====================
lowbq design failures
=====================

1. Circuit failures
===================

Each note gives what failed, its cause and the fix that now stands.

1.1 Gain at f0 above −3 dB with the balance caps on V1
------------------------------------------------------

With one 20 x 20 um MIM unit from each side of V1 to vss the gain at f0 read −2.75 dB at tt in the 1 MHz range
(``signoff sim`` of ``ac``, schematic). V1 carries three cell outputs, each with 0.2 pF of differential
Miller capacitance, and the inputs of two cells, about 1 pF against C1 in all. That outweighs the 1 pF that the
2 pF output load adds to C2, so Q rose. Shrinking the V1 units to 5 x 5 um still left −2.90 dB. The unit was moved
to the output nodes, which restored −3.06 dB (250 kHz) and −3.00 dB (1 MHz) at tt, with margin at ss and ff (``signoff sim`` of ``ac``,
schematic).

1.2 Ranges skewed against each other
------------------------------------

With B = 14 and K = 6 the untrimmed f0 at tt was 272 kHz and 947 kHz (``signoff sim`` of ``trim``, schematic). The effective range factor read 5.81,
because the legs sit at a higher Vds than the reference diode in the 250 kHz range, and f0 grows only as
I\ :sup:`0.6` in the 1 MHz range against I\ :sup:`0.8` in the 250 kHz range. K was raised to 7 and the fan-out
diode narrowed from 16.1 to 14.8 um, which gives 258 kHz and 995 kHz untrimmed at tt in the same run.

1.3 Wide reference diode of the DAC
-----------------------------------

A single wide reference device against 2 um unit legs moved the output current by −8 % at ss and +8 % at ff
through width effects (hand runs of the ``dac_cell`` deck, schematic). Every mirror unit of the DAC, the reference included, is now one 2/8 um device, which
holds the corner error near ±1 % in the same runs.

1.4 PMOS headroom of the DAC and the CMFB
-----------------------------------------

A pfet_01v8 needs a source-gate voltage of about 1.4 V at ss and −40 C (hand runs, schematic), which left the DAC's sum node near
0.3 V and the DDA inputs without drain headroom. Every PMOS of the DAC fan-out and the transconductor is a
pfet_01v8_lvt.

1.5 gm droop above its target
-----------------------------

The single-cell gm droop at ±100 mV differential input is 20.8 % at tt and 5 uA (``gm_cell`` bench, schematic)
against a target of 10 %, and 50 to 70 % in the 250 kHz range. The pair runs at gm/ID near 12 to meet the gm and
supply budgets, and a simple pair reaches 10 % only near gm/ID of 9. A hand run of an 11/3 um pair reached
10.2 % at a 40 uA tail, with 32 % more cell current and 1.7 times the flicker noise at 1 kHz. The input and
feedback cells cancel most of the compression, so THD still meets its limit with 4.5 dB to spare in mismatch (``signoff run``,
schematic).
No fix is in place yet.

2. Bench and tool failures
==========================

2.1 Trim level lost after an AC run
-----------------------------------

The ``cmfb`` deck read the supply level into a vector after the operating point and used it to set code 15
after the first AC run. The AC run had made its own plot current, so the vector was not found and the code was
never set. The deck now returns to the operating-point plot before it alters the trim source.

2.2 xschem batch script never run
---------------------------------

``xschem -n -q -x --script`` exits with code 1 before it runs the script, and writes no netlist. The netlist
script is therefore started without ``-n``, and sets ``netlist_dir`` as a Tcl variable.
