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

1.6 Trim reach lost with the wider-range transconductor
-------------------------------------------------------

Once the pair moved to gm/ID 8.3 with a tail of 9 ib, the DAC with B = 14 and K = 7 picked code 15 at ss in the
1 MHz range, where code 15 reached only 990 kHz, and code 0 at ff in the 250 kHz range, where the untrimmed f0 read
353 kHz (``signoff sim`` of ``trim_codes`` at tt, ss and ff, extracted lowbq_gm). f0 now grows as I\ :sup:`0.5` in
the 1 MHz range and as I\ :sup:`0.75` in the 250 kHz range, so the spread of the corners asks for a different
base count in each range. Seven base legs are now switched in by RNG low, which gives B = 11 in the 1 MHz range and
B = 18 in the 250 kHz range. K was raised to 14 with 17 reference units, which holds the unit at 42 nA, and the
fan-out diode was widened to 14.75 um. The picked codes lie between 2 and 12 at every corner and crossing in the
same run and in ``make crossings``.

1.7 Base of 12 in the 1 MHz range
---------------------------------

A first cut with B = 12 and K = 13 in the 1 MHz range picked codes 3, 7 and 13 at ff, tt and ss, and nominal f0
lay only about 1.1 codes below code 14 at ss (``signoff sim`` of ``trim_codes``, extracted lowbq_gm). The reach in
f0 grows as the base falls, so B was lowered to 11. Nominal f0 then lies at least 1.4 codes inside codes 1 to 14
at every corner, while the largest step is 4.8 % of f0.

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

2.3 gm_cell on the extracted transconductor
-------------------------------------------

Once lowbq_gm had its layout key, ``signoff sim`` of ``gm_cell`` stopped with "no such device or model name
m.xdut.xm1...". The deck reads operating points of named devices, and the extracted netlist numbers its devices
afresh. ``make crossings`` therefore runs ``gm_cell`` with ``--schematic``.

2.4 gm_cmfb currents behind the DAC
-----------------------------------

The ``gm_cmfb`` deck biased the cell at 0.45 to 6.59 uA, while the re-centred DAC gives 0.42 to 8.38 uA at codes 0
and 15 over tt, ss and ff (``signoff sim`` of ``dac_cell``). The deck now takes those currents, and the cell keeps
67.4 deg at ff (``signoff sim`` of ``gm_cmfb``, extracted lowbq_gm).
