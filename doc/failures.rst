=====================
lowbq design failures
=====================

1. Circuit failures
===================

Each note gives what failed, its cause and its fix. Notes 1.1 to 1.8 concern the first release, whose
transconductor, DAC law and Miller compensation the sliced revision replaced, so their fixes no longer stand
as written. Notes 1.9 onwards concern the sliced revision.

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

The single-cell gm droop at ±100 mV differential input was 20.8 % at tt and 5 uA (``gm_cell`` bench, schematic)
against a target of 10 %. The pair ran at gm/ID near 12 to meet the gm and supply budgets, so its linear range was
about 1.4 times the THD test amplitude, and the filter's THD fell to −38.9 dBc in mismatch at ff, 1.7 V, −40 C with
the passives low. A multi-tanh doublet of 1:4 pairs was tried first in a hand run of the bare pair at tt: at the
same gm it drooped 14 %, because in moderate inversion the pairs' offset voltage is too small to flatten the sum.
The pair now runs at gm/ID 8.3 (16/4.5 um, tail of 9 ib, 45 uA at the typical code), with the loads and cascodes
widened in proportion. The droop reads 8.0 % at tt, 12.7 % at ss and 4.8 % at ff with 5 uA into ib, and the cell
gain 176 to 200 (``gm_cell`` by ``signoff sim --schematic``). The supply current rises to 233.2 uA at tt with
the re-centred DAC (``signoff run signoff/lowbq.toml``, extracted lowbq_gm).

1.6 CMFB margin under 60 degrees after the pair change
------------------------------------------------------

With 0.40 pF Miller units the wider loads moved the V2 loop's crossover to 1.74 MHz and its margin to 59.6 deg at
ff in the 1 MHz range (``signoff sim`` of ``cmfb``, schematic). Each Miller unit is now 17 x 17 um (0.6 pF), which
gives 69.8 deg there in the same run. The units add about 0.6 pF per side to every output node in differential
mode, and the gain at f0 still reads −2.86 to −2.94 dB.

1.7 Trim reach lost with the wider-range transconductor
-------------------------------------------------------

Once the pair moved to gm/ID 8.3 with a tail of 9 ib, the DAC with B = 14 and K = 7 picked code 15 at ss in the
1 MHz range, where code 15 reached only 990 kHz, and code 0 at ff in the 250 kHz range, where the untrimmed f0 read
353 kHz (``signoff sim`` of ``trim_codes`` at tt, ss and ff, extracted lowbq_gm). f0 now grows as I\ :sup:`0.5` in
the 1 MHz range and as I\ :sup:`0.75` in the 250 kHz range, so the spread of the corners asks for a different
base count in each range. Seven base legs are now switched in by RNG low, which gives B = 11 in the 1 MHz range and
B = 18 in the 250 kHz range. K was raised to 14 with 17 reference units, which holds the unit at 42 nA, and the
fan-out diode was widened to 14.75 um. The picked codes lie between 2 and 12 at every corner and crossing in the
same run and in ``make crossings``.

1.8 Base of 12 in the 1 MHz range
---------------------------------

A first cut with B = 12 and K = 13 in the 1 MHz range picked codes 3, 7 and 13 at ff, tt and ss, and nominal f0
lay only about 1.1 codes below code 14 at ss (``signoff sim`` of ``trim_codes``, extracted lowbq_gm). The reach in
f0 grows as the base falls, so B was lowered to 11. Nominal f0 then lies at least 1.4 codes inside codes 1 to 14
at every corner, while the largest step is 4.8 % of f0.

1.9 Common-mode loop on a diode-loaded amplifier
------------------------------------------------

The first sliced cell fed the DDA's output current into a PMOS diode that mirrors it into the loads, so that the
output capacitance alone would set the loop's dominant pole. The loop gain was only 28 dB at V1 and 50 dB at V2,
because the gate capacitance of all the loads limits how fast the diode may be, and the DDA's range covered less
than the load-to-tail error. V1 settled at 0.61 V at tt and at 0.10 V at ss, 1.7 V, −40 C (hand runs of the
cell's loops, schematic). The DDA now has its own mirror and a high-impedance output, as in the first release.

1.10 Loop gain that follows the range
-------------------------------------

With ``cmfb`` driving the loads of every enabled slice and a series resistor and capacitor to vdd on that node,
the loop gain changed four times from the 250 kHz range to the 1 MHz range, and so did the crossover. A lead zero
placed below the lowest crossover, with the second pole above the highest, would need about 25 pF per cell by
an estimate from the loop's poles, and with 0.8 pF the margin was 8 to 12 deg (hand runs, schematic). Now only slice 0's loads take ``cmfb``, and the loads of
slices 1 to 3 take a replica bias, so the loop is the same in every range. Slice 0 then carries three times the
replica's error, and its load current stays within −8 % to +19 % of the half-tail current in six mismatch seeds at
tt (hand runs, schematic).

1.11 Replica bias off by the width effect
-----------------------------------------

The first replica was a half slice scaled to 2/9 in width (a 2 um load against 9 um loads, an 8 um tail against a
32 um one). Narrow-width effects made the fixed loads carry 18 % less than the tails, and slice 0's loads took
+56 % to make up for it (hand run at tt, schematic). Every mirror of the cell is now built of one unit device,
repeated, and the replica holds one load unit, one cascode unit and two tail units against four, four and eight in
a slice. Slice 0's load then sits within 2 % of its half tail at tt without mismatch. Note 1.15 later made the
replica a whole side.

1.12 V1 loop crossing over above the V2 loop
--------------------------------------------

With the damping and feedback cells sensing ``vcm`` the V1 loop has one amplifier's gain on three cells' loads, but
V1 carried only the wire and the cells' own capacitance, about a third of the output node's. It crossed over two to
three times higher than the V2 loop (hand runs, schematic). Four MIM units from each side of
V1 to vss now give it about the output's common-mode capacitance, and C1 was cut from 12 to 8 floating units so
that the differential capacitance at V1 stays in ratio with C2.

1.13 Lead capacitor too large for MIM
-------------------------------------

A margin of 60 deg over codes 0 and 15 at tt, ss and ff needed the zero near 100 kHz with 100 kOhm, about 15 pF per
cell, which is 19 MIM units (hand runs, schematic). The capacitor is a pfet_01v8 of 2000 um² in accumulation, its
gate at vdd and its well, source and drain at the node, which gives 7 to 8 fF/um² for the 0.4 to 1.0 V that
it sees. A pfet with its gate at the node would sit near threshold at ff and 125 C, where the gate sees only
0.37 V.

1.14 Trim reach of the degenerated slices
-----------------------------------------

With res_high_po between the split half tails, gm·Rs sits near 1 and a slice's Gm follows its tail current only as
about ib\ :sup:`0.39`. The DAC of the first sliced cut kept B = 11, whose codes 0 to 15 span a current ratio of 2.4
and an f0 ratio of only 1.4, less than the spread of untrimmed f0 over the corners (hand runs of ``trim``,
schematic). The base is now 7 legs of iref/24, a current ratio of 3.1 and an f0 ratio of about 1.56.

1.15 Slice 0 carrying three times the replica's error
-----------------------------------------------------

The replica of one load unit and two tail units set the loads of slices 1 to 3 to within about 13 % in one
mismatch sample, and slice 0's load, which closes the loop, took three times that. The ``cmfb`` bench read a load
error of −49.8 % in the second cell at ss in the 1 MHz range (``signoff sim`` of ``cmfb``, 10 samples, schematic).
A replica stacked two units deep at the same current read −32 % without mismatch, because the stacked devices do not
sit at a single unit's drain voltage. The replica is now a whole side of a slice (four load units, four cascode
units, one pair device and eight tail units), at the cost of ib per cell, and the worst load error is −15.1 % in
the same run.

1.16 Common-mode limit cycle after power-up and overload
--------------------------------------------------------

With the lead capacitor returned to vdd, ``cmfb`` starts at vdd at power-up, and the one sensing DDA of V1 slews
three cells' 15 pF with about 1.2 uA. The loops had not settled 30 us after power-up, and at ss the two nodes fell
into a relaxation cycle of about 7 us, V1 between 0.57 and 1.47 V and V2 between 0.07 and 1.65 V (hand runs of a
120 us power-up, schematic). A 5 us step of the input common mode to 0.6 V started the same cycle at ss. The cause
is a positive common-mode loop in large signal. Once V1 falls below about 0.65 V the second cell's tails leave
saturation and V2 rises, the feedback cell then pulls V1 lower, and the integrating loops that should stop it are
slewing. The lead capacitor now returns to ``comp_ref``, a load unit's diode at ib/4, so it starts near its
working point, and the DDA runs at twice its current (ib/4 a side) with 1.5/8 inputs and a 1/1 mirror. After a 1 us
ramp of the supply and the logic pins the output common mode of every range stays within 20 mV of its final value
from 4.9 to 8.6 us after the ramp at tt, ss and ff in both modes, the latest at ff with the fixed reference (hand
runs at 27 C, extracted lowbq_gm). It recovers from input common-mode steps to 0.2, 0.6 and 1.6 V for 5 us (hand
runs, schematic). The ``overload`` bench now steps the input common mode to 0.2 and 1.6 V in every range at every
corner, and its row holds the output common mode within 20 mV of 0.9 V 25 us later.
On the lead capacitor returned to vdd it reads 841 mV at tt and 873 mV at ss in the 1 MHz range,
and on the present cell under 1 mV (``signoff sim`` of ``overload``, schematic). A first fix ran the DDA at four times its current with 1/8
inputs, which left its tails 43 mV into triode at ss, 1.7 V, −40 C with the current of code 15 (``signoff sim`` of
``gm_cell``, schematic). The present sizes keep them 54 mV above saturation there. Two other cuts were dropped on the way. The
capacitor returned to ``load_bias`` itself started as well, but coupled the loop into the loads of slices 1 to 3
and cut the margin to 46.0 deg at ss in the 1 MHz range with mismatch, and 2/8 DDA inputs at four times the
current cut it to 46.6 deg (hand runs of the ``cmfb`` deck, 10 samples, schematic).

1.17 Load switches starved at the cold corner
---------------------------------------------

The switch that passes ``load_bias`` to the loads of slices 1 to 3 was a single pfet with its gate at vss. At ss,
−40 C and a 1.7 V supply, ``load_bias`` sits near 0.8 V, which leaves that pfet little gate drive, and the fixed
loads started starved after power-up (hand runs, schematic). Each switch is now a transmission gate of a
pfet_01v8_lvt and an nfet_01v8_lvt.

1.18 Ranges below 1 : 2 : 4 at one code
---------------------------------------

With the code picked in the 250 kHz range, the 1 MHz range ran 2.5 % below four times the 250 kHz f0 at tt
(code 5) and 2.9 % at ff. The cell's differential input capacitance read 170.1, 208.3 and 284.7 fF with one, two
and four slices enabled (``signoff sim`` of ``gm_cell`` at tt, schematic), so an enabled pair loads V1 and V2
with about 71 fF and a disabled one, whose tail is off and whose source floats, with about 33 fF. Capacitors of
that difference added to V1 and V2 in the 250 kHz range moved its f0 by −1.62 % of the −2.49 %, and the 2 kOhm
sources into the input cell's capacitance took another −0.43 %. The rest, −0.45 %, is the cells' own excess
phase, 0.22 deg with one slice at 250 kHz against 0.56 deg with four at 1 MHz (hand runs of the filter and of one
cell at tt, schematic). Every slice's tail now stays on, and the range steers each disabled slice's drain current
to vdd through a switch, so the input capacitance no longer follows the range. A lead capacitor across the sources
offsets the delay-like part. The 1 MHz range now reads −0.23, +0.70 and −0.54 % at tt, ss and ff (``signoff sim``
of ``trim``, schematic).

1.19 Lead too strong at ss and too weak at ff
---------------------------------------------

The first cut of the lead was two 11 x 11 um MIM units (about 0.5 pF) across the sources of the 8/4.5 pair, with
4/0.5 steering switches. It read −0.64, +0.68 and −1.28 % at tt, ss and ff (``signoff sim`` of ``trim``,
schematic). The lead grows with gm·R, so it is largest at ss, where the trim picks code 13, and the pair's lag is
largest at ff, where it picks code 1. The junctions of each enabled slice's switches also load the outputs, and
0.5/0.5 switches moved ff by +0.25 % (hand runs, schematic). The pair is now 5/3.3, whose shorter channel lags
less, the switches are 1/0.5 and 0.42/0.5, and the lead is two 7 x 7 um units.

1.20 Feed-forward capacitors as a lead
--------------------------------------

Capacitors of 0.1 pF from each input to a pair drain were tried as a lead that does not follow gm·R. Either way
round they add capacitance on the steered side, which follows the range, and the 1 MHz range fell to −4.0 % and
−3.1 % at tt (hand runs, schematic). They were dropped.

1.21 Long loads and the common-mode loops
-----------------------------------------

Loads of 2/8 would have cut their noise share from 28 to 22 %, but their gate area on ``cmfb`` and ``load_bias``
put a pole near the loops' crossover. The ``overload`` bench read 494 mV at ss in the 1 MHz range, a limit cycle of
the output common mode from power-up on (``signoff run``, schematic), and the margins fell to 26 to 45 deg.
Loads of 2/4 recovered from the overload but left 50.5 deg at ff, 2/5 recovered and 2/6 did not (188 mV) (hand
runs, schematic). The loads are 2/2 again, and so is the compensation reference diode.

1.22 One tail per slice
-----------------------

One tail of 2 ib under the two halves of the degeneration makes the tail's noise common mode, and it read
49.5 uVrms at tt in the 250 kHz range (``signoff sim`` of ``noise``, schematic). Each half resistor then carries
ib, and the tail kept only 35 to 52 mV above saturation at ss, 1.7 V, −40 C with the current of code 15. Its
output conductance then couples the V1 and V2 common modes through the feedback and second cells with a positive
sign, and the V2 loop read a negative gain at DC at code 15 (``cmfb`` deck, schematic). The tail is now split: a
middle tail of ib where the resistor halves meet and a half tail of ib/2 on each source. Each half resistor
carries ib/2, and half the tail current is common mode.

1.23 Split half tails alone
---------------------------

Half tails of long 4/8 units alone, with the 2/2 loads, read 60.2 uVrms at tt in the 250 kHz range, no better
than before, and left 65 mV above saturation at ss with the current of code 15 (``signoff sim`` of ``noise``, hand
operating point, schematic). The split tail of note 1.22 replaced them.

1.24 Replica half tail of the wrong unit
----------------------------------------

After the half tails moved to 4/8 units, the replica still had four 4/4 units for its half tail. Its loads then
ran 13 % short of their pairs in every cell at ss in the 1 MHz range and slice 0's loads 39 % over, and the
load-current row failed at 49.4 % in a mismatch sample (``signoff run``, schematic). The replica's half tail is now
eight 4/8 units, as in the slice, and the nominal error is under 0.4 %.

1.25 Trim window after the tail change
--------------------------------------

With each DAC output at 16/58 of the leg sum, the split tail's higher Gm put ff at code 0 in every range
(``signoff sim`` of ``trim``, schematic). At 16/64, a quarter, the codes are 5, 13 and 1 at tt, ss and ff.

1.26 THD of one mismatch sample at ss_passives_low
--------------------------------------------------

In the 250 kHz range at ss_passives_low, where the trim picks code 1, the slice of the previous revision read
−38.7 dBc. Three repairs were run there with ten mismatch samples, or with the samples that a run could afford.

1. One tail per slice (note 1.22): −41.0 dBc nominal, −41.1 to −40.5 dBc in four samples (``signoff sim`` of
   ``thd`` at the crossing, schematic). Dropped for its common-mode loops.
2. The split middle and half tails with the 5/3.3 pair, as built: −41.7 dBc nominal and −42.0 to −39.0 dBc in ten
   samples (``make crossings``, schematic). Sample 2 misses the row by 1.0 dB, with HD2 at −43.4 dBc from the offset
   between the input and feedback cells and HD3 at −40.9 dBc.
3. The same slice with a 6.5/4.3 pair, whose larger area lowers that offset: −41.9 dBc nominal and −43.7 to
   −41.1 dBc in ten samples, but the larger pair has less Gm per current, so the trim picks code 6 at tt and the
   supply reads 249.5 uA against the budget of 240 uA, and the 1 MHz range tracks −0.87 % at ff (``signoff sim``
   of ``thd``, ``idd`` and ``trim``, schematic). Not taken, because the supply budget stands.

The case was listed with its best figure, −39.0 dBc in one sample of ten. With the replica of note 1.37 every
sample meets the row, −40.1 dBc at worst (``make crossings``, extracted).

1.27 Output capacitance of the first redraw
-------------------------------------------

The first script for the sliced cell spread each slice's pair across the whole of two rows and ran every net of
more than one row on a metal3 trunk from the bottom of the cell to its top. A hand AC deck with the outputs held
read 500 fF on each output of the extracted cell against 94 fF on the schematic, and 322 against 258 fF on each
input, and the trim search in the 1 MHz range found f0 9 % below the schematic's at every code (``signoff sim``
of ``trim``, tt, extracted). Most of it was the drain nets of the four slices, about 80 fF each, which reach the
output through the steering switches while a slice is on, so they also pulled the 1 MHz range below four times the
250 kHz range. Each slice's pair is now a cross-coupled quad, its drain nets run on short local risers to
steering and dump switches placed over them, and every trunk and track stops at its last contact. The drain nets
carry about 12 fF, and the same deck reads 206 fF on each output and 306 fF on each input. The capacitor units of
``lowbq_caps`` are 19.8 um instead of 20 um, which brought the code picked at ss in the 250 kHz range back from 15
to 13 (``signoff sim`` of ``trim``, extracted).

1.28 Common-mode margin lost to the well of the compensation capacitor
----------------------------------------------------------------------

On the first extracted cell the ``cmfb`` deck read 30.9 deg in the V2 loop at tt, against 57.5 deg on the
schematic. Runs of the deck with groups of parasitic capacitors removed from the extracted netlist showed that the
largest single loss came from the compensation node: the n-well of M48 puts about 0.38 pF on it, and with
M48 shorting it to ``comp_ref`` at a few MHz, that capacitance sat behind the 65 kOhm of one load unit's diode, a
pole near 4 MHz. ``comp_ref`` is now four load units as a diode at ib (1/gm near 16 kOhm), which keeps the diode at
the load gate's own voltage, and R2 is 34 um instead of 10 um so that the zero stays where it was. A sweep of R2 on
the extracted netlist at tt, ss and ff (26 to 46 um) put the best worst-case margin between 32 and 38 um. On the
schematic the change reads 61.0 deg at worst, and on the extracted cell 53.5 deg (ss, 1 MHz range, ``signoff
sim`` of ``cmfb``). The remaining loss is spread over the ``cmfb``, DDA, slice and bias nets, 3 to 5 deg each.

1.29 Supply rejection lost to tracks that were not mirrored
-----------------------------------------------------------

The first extracted runs read 49.0 dB of differential VDD rejection in a mismatch sample at ff (row ``psrr_dm``,
60 dB). Each row's tracks followed the trunk order, so outn lay beside ``vdd`` and outp beside ``load_bias``, and
``en1`` ran beside one sense input only (12.5 against 5.9 fF, and 4.3 fF against none). Three repairs were run, each
with ``signoff run`` or ``signoff sim`` of ``psrr`` on the extracted cell.

1. The outputs, the inputs and the sense inputs mirrored about ``cmfb`` and ``vcm`` between grounded shield strips,
   the enables in a row of their own, and each slice's n and p tracks mirrored about the outputs: 53.4 dB at worst
   in the samples, 56.7 dB without mismatch at ff in the 1 MHz range at 1 MHz.
2. The sources of each slice mirrored about ``vss``, which had loaded source_p with 69 fF to ground against 28 fF
   on source_n: 67.1 dB without mismatch, 56.6 dB at worst in 10 samples at ff.
3. The tracks of each differential pair run to one length, and the degeneration halves placed ABBA: 67.5 dB
   without mismatch, 56.2 dB at worst, 16 of 180 values under 60 dB.

What remains comes from the common mode. Mismatch turns the output common mode's ripple into a differential one,
and the extracted cell rejects VDD in common mode by 14.5 dB at worst against 33.0 dB on the schematic (stretch row
``psrr_cm``, 20 dB, ff). Runs of the ``psrr`` deck with parasitic capacitors removed put most of that on the
n-well of M48, 0.38 pF to ground on the node that the compensation refers to VDD: without it the extracted cell
reads 21.7 dB. Eight and sixteen load units as the ``comp_ref`` diode, tried on the netlist with R2 lengthened to
match, gave 16.7 and 17.6 dB.
The row and the target are listed with their best figures.

1.30 One code at ss on the extracted cell
-----------------------------------------

On the extracted cell the 1 MHz range runs 1.6 % above four times the 250 kHz range at ss, at the code picked in the
250 kHz range, against +0.71 % on the schematic (row ``one_code_1m``, ±1 %), while tt and ff read −0.3 and −0.8 %.
The spread between ss and ff doubled with the extraction. Three attempts were run (``signoff sim`` of ``trim`` at
tt, ss and ff in the 250 kHz range, extracted).

1. Quads with local drain risers, which took the drain nets from about 80 to 13 fF: ss from +3.74 % at code 15 to
   +1.74 % at code 13, with the 19.8 um capacitor units.
2. Lead capacitors of 5.5 instead of 7 um, against the sources' own capacitance to ground of about 50 fF a side:
   +1.58 % at ss, and −0.37 and −0.83 % at tt and ff. Not kept, because it moved the other corners toward the lower
   limit and the lead was set on the schematic at every corner (note 1.19).
3. The sources mirrored about vss and the tracks of each differential pair of one length: +1.62 %.

The cause was not found, and the row was listed with its best figure, +1.62 %. Since the change of note 1.37, which
moved the code picked at ss in the 250 kHz range from 13 to 12, it reads +0.43 % at ss and is met.

1.31 The DAC law could not reach the tuned spread
-------------------------------------------------

In the tuning mode f0 follows 1/(Ra·C), and the passives of the ss and ff corners move it to about −17 and +35 % at
code 8 (``trim`` with tune high, schematic). Through the DAC the code acts on f0 with an exponent near 0.37 of the
slice current: from code 5 at tt the law reaches −20 and +22 % (``trim`` at tt in the 1 MHz range, extracted), so
ss would end at code 15 about 4 % low and ff at code 0 well above its window. Cause: the law of the slices flattens
as the slices leave strong inversion. Fix: the code sets the master's comparison current,
(16 + code)/23 · I0, so Gm·Ra and f0 follow it linearly with a reach of 31 : 16, and with tune high the DAC holds its
legs at code 8, so the slaves always run at the master's current. ``lowbq_tune`` takes the four trim pins and
``lowbq_dac`` takes ``tune``. Picked codes: 7 at tt, 12 at ss, 2 at ff, largest step 4.9 % (I0 of 23 legs then; the
repair of note 1.36 made it 22 legs and a fixed share).

1.32 The master's CMFB with the compensation of lowbq_gm
--------------------------------------------------------

The master's outputs carry no filter capacitor, only about 0.2 pF, so the DDA of ``lowbq_gm`` with its
compensation to VDD crossed over at 34 MHz with −3 deg of margin (a plain deck on the tuning block, tt). Fix: Miller
capacitors of 15 by 15 um from the load gate to each output, 73.8 to 78.1 deg at 1.7 to 3.2 MHz over tt, ss, ff and
the crossings (``tune`` bench, schematic). Supply rejection does not matter there, because the loop capacitor
filters what the master passes on.

1.33 Systematic offset of the first servo amplifier
---------------------------------------------------

The first servo was an nfet pair with a pfet mirror. Its mirror's diode sat 0.45 V above ``ctl``, and the
difference in drain voltage gave 3.5 to 8.5 mV of offset between the master's outputs, which RO turned into 1.7 to
5 % of the comparison current, changing with temperature (plain deck, tt and ff). Fix: a pfet pair with a mirror of
DAC units whose diode sits within about 50 mV of ``ctl``: under 0.3 mV.

1.34 Tuned drift above +3 % at −40 C
-------------------------------------

With one long Ra of 26.5 um a half, the tuned drift read +4.2 and −5.9 % at tt and +4.9 and −5.2 % at ff in the
1 MHz range (``ac`` at −40 and 125 C with tune high, schematic), against the project's +3 to −6 %. Ra's body alone
gives +2.8 and −5.6 %. The rest is the master's compression at ΔV: the loop holds the master's large-signal
Gm·Ra, the slaves run at its small-signal Gm, and the ratio of the two, 1.033 at 27 C, is 1.050 at −40 C and 1.022
at 125 C, because the slice's linear range narrows in the cold. Attempts, each with the same runs:

1. Ra as a chain of 17 short segments (0.5 um) a half, in which the heads carry about two thirds of the resistance
   and drift a quarter as much as the body: +2.7 and −3.1 % at tt, +3.5 and −2.5 % at ff. Kept.
2. The servo of note 1.33, whose offset had partly cancelled the compression: +3.4 and −4.3 % at tt, +4.7 and
   −5.1 % at ff. Kept, because that cancellation held by chance.
3. The legs of I0 and of the comparison referred to a current that follows the master's (a fixed share from iref
   and 12 mirror units), so ΔV grows with the master's current about as the linear range does: +2.7 and −3.6 % at
   tt, +3.2 and −4.0 % at ff. Kept.
4. A fixed share of I0 from iref, about 6 %, on both sides of Ra (MXP, MXN), which lowers Gm·Ra in the cold and
   raises it in the heat by about 1 %: +1.8 and −2.6 % at tt, +0.9 and −3.5 % at ss, +2.3 and −3.1 % at ff.

The row is met at every corner with the fourth attempt. The ratio above was read in a plain deck at tt on the third
attempt's circuit. The master then ran into its limit at ss and 125 C (note 1.36), and with that repaired the
drift reads +1.9 and −3.9 % at tt, +2.4 and −2.7 % at ss and +2.3 and −3.2 % at ff over the 250 kHz and 1 MHz
ranges (``signoff sim`` of ``ac``, schematic of ``lowbq_tune``).

1.35 Start-up of the tuning loop from an empty loop capacitor
-------------------------------------------------------------

At power-up with tune high, ``ctl`` starts at 0 V and the servo charges CL with the small error that the
comparison current makes across RO (about 39 mV), so ibias stayed under 0.1 uA for 18 us and settled after 28 to
34 us (``tune`` bench at tt, ss and ff, schematic), against 20 us. A smaller CL alone (2.5 pF) brought it to 16 to
21 us. Fix: while the master's diode carries no current, a detector (MSU1 against the 0.16 uA of MSU2) holds ``ctl``
at ``nref``, the reference's own gate voltage, which is within the loop's range. The loop then settles in 5.9 to
7.2 us. The DDA and the master's cascode bias take their current from the reference, so the master's outputs are
held from the start.

1.36 The master at its limit at ss and 125 C
-------------------------------------------

In the first sign-off run of the tuning mode, the ss corner at 125 C read −5.5 % of drift in the 250 kHz range and
−1.5 % in the 1 MHz range, one code apart. The master's tail stood at its limit of twice nominal (3.2 uA) in
both, with ΔV at 440 mV (a plain deck of the tuning block at ss, 125 C, codes 12 and 13). Cause: ss at 125 C needs
about 2.5 times the nominal master current to reach its Gm, and the legs that follow the master's current (note
1.34, attempt 3) raised ΔV with it, so the master's compression grew and asked for still more current. The loop
held no operating point below the limit. Fix: the limiter units are 3/4 instead of 2/4, so every branch stops at
three times nominal, the legs' branch has limiters of half that width and stops at 1.5 times, so ΔV cannot grow
with the master's current beyond it, and N0 = 22 with legs of 0.51/20 recentres the codes (7, 13 and 2 at tt, ss
and ff) with ΔV of at least 100 mV at ff and −40 C. At ss and 125 C the master then runs at 3.5 uA at code 13 and
4.1 uA at code 14, under the limit of 4.7 uA. Variants with fewer such legs and a larger fixed share of I0 kept
the master off its limit but put ff at −40 C above +3 % once ΔV was raised to 100 mV.

1.37 Common-mode loops in the tuning mode at ss and 125 C
--------------------------------------------------------

With tune high at ss, 1.7 V and 125 C, at code 13 (the 27 C pick at ss) in the 1 MHz range, the V1 loop read
32.2 deg, the V2 loop's gain was negative at DC, and after a 100 us supply ramp the output common mode swung in a
limit cycle of 1.4 us, up to 620 mV from 0.9 V (``signoff sim`` of ``cmfb_held`` and ``powerup``, extracted
``lowbq_gm``). Cause: to hold gm while the mobility falls, the loop runs the slices at 12.7 uA a pair device, twice
their current at tt. The weak cascode bias diode M12 (0.5/4) then stood at 0.19 V, so the cascodes and the
replica's cascode were 190 to 210 mV into triode, and the pairs' VGS of 0.75 V left the middle tails 49 mV into
triode. With the tails in triode each cell's current follows its input common mode, the loads of slices 1 to 3
(set by a replica at ``vcm``) did not follow it, and the feedback and second cells closed a positive loop from V2
through V1 that outweighed the V2 loop of slice 0 alone. The 250 kHz range, in which slice 0 is the only slice,
held 80 and 65 deg. Attempts, each in a plain deck of the filter at ss, 125 C, code 13, schematic of ``lowbq_gm``:

1. M12 of 0.5/2: the cascodes and the replica's cascode 64 and 39 mV above saturation, V1 33.4 deg, V2 still
   negative at DC.
2. Tail units of twice the width in the slices, the replica and the master: the middle tail still 20 mV into
   triode, V2 still negative at DC. The tail node sits at 0.10 V, under the saturation voltage of any tail unit at
   that current.
3. Pair units of 4/3.3 in the slices, the replica and the master: the loop needs 8.4 uA, the tails keep 103 mV, and
   the loops hold 71 and 67 deg. Not kept: with the fixed reference the same code gives 12 % more f0, and holding f0
   with less current lowers the pairs' overdrive and with it the 250 kHz range's THD, which has no margin at its
   crossing.
4. M12 of 0.5/2, and the replica's pair device as two halves on ``inp`` and ``inn`` instead of one on ``vcm``, so
   the replica runs at the cell's own input common mode and the loads of slices 1 to 3 follow their pairs with the
   tails out of saturation: 81.4 and 61.5 deg in the 1 MHz range, 76.4 and 63.4 deg in the 500 kHz range, and the
   output common mode within 1 mV of 0.9 V after the ramp at 1.7 and 1.9 V in every range. Kept.

On the extracted cell the fourth attempt gives 50.2 to 82.6 deg in the tuning mode at −40 and 125 C, the least at
ss, 125 C in the 1 MHz range, and the output common mode within 0.97 mV of 0.9 V after the ramp at 125 C in every
range and corner (``signoff run``). With the fixed reference the least CMFB margin rose from 51.5 deg (ss) to
53.2 deg (ff), and the picked codes moved to 5, 12 and 1 in every range, with ``one_code_1m`` now within −0.81 to
+0.43 % (note 1.30). The middle tails stay 49 mV into triode at ss, 125 C, code 13. The loads keep 32 mV above
saturation at ff, 1.7 V, −40 C, where they kept 148 mV with the old diode. At codes 14 and 15 at ss and 125 C the
V2 loop of the 250 kHz range has no margin by the deck's rule, though a power-up there settles (listed).

1.38 V2 loop past its phase peak at ss and 125 C
------------------------------------------------

Read by its return ratio (note 2.32), the V2 loop at ss, 1.7 V, 125 C in the 1 MHz range, tuning loop at code 13,
kept 49.4 deg at 3.13 MHz (``signoff sim`` of ``cmfb_held``, extracted ``lowbq_gm``). Cause: there the loop runs the
slices at twice their tt current, so the loop crosses over past the peak of its phase (−124 deg near 2 MHz), where
the lag of the cell's parasitics grows fast. In hand runs of the saved deck with the extracted netlist edited, the
margin was 60.6 deg without any wiring capacitance, 54.5 deg without the 102 fF of the ``cmfb`` node (52 fF of it
to the grounded shields), and 61.0 deg at 2.46 MHz with V1's common mode held by 1 F, so the common-mode path
through V1 adds gain and lag near 3 MHz. Fix: R2 of 27.2 instead of 34 um lowers the loop gain above the zero and
raises the pole of R2 with the ``cmfb`` node, and M48 of ten 25/10 units instead of 20/10 holds the zero low. A
unit of 26 um or more puts its diffusion beyond LU.3's 15 um from a tap strip. The least margin of either loop then
rose from 49.4 to 53.0 deg in the tuning mode and from 52.5 to 54.0 deg with the fixed reference (``signoff sim`` of
``cmfb`` and ``cmfb_held`` at tt, ss and ff, 1.7 and 1.9 V, −40 and 125 C, every range, extracted), apart from
the V2 loop at ss, 1.9 V, 125 C in the 250 kHz range, whose gain is negative at DC before and after (listed). The edited
netlist with R2 at 0.8 times and M48 at twice its area gave 55.2 deg, but M48's larger n-well on the compensation
node took the common-mode supply rejection at ff from 11.6 to 10.2 dB (10.9 dB with M48 at 1.5 times). As built,
it reads 11.4 dB. The differential rejection of the worst of 10 mismatch samples at ss in the 1 MHz range reads
57.57 dB against 57.62 dB on the earlier extraction with R2, M48 and M48's n-well edited to the new sizes
(``signoff sim`` of ``psrr``). The new extraction lists the devices in another order, so each takes another draw of
the fixed seed, and there the worst sample reads 55.0 dB (``signoff run``, listed).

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

2.3 Unstable CMFB loop read as 316 degrees of margin
----------------------------------------------------

With the Miller units returned to the DDA's diode node (a slip that was tried as a planted fault) the ``cmfb`` deck
printed 316 to 324 deg, and the rows passed. That connection closes a local positive loop through the diode and
the load gates, which puts a pole in the right half plane, so the loop phase rises from DC instead of falling. The
deck took 180 deg plus the phase at crossover, with the phase unwrapped from 1 kHz, which is above the loop's
dominant pole near 5 Hz. Every CMFB deck now sweeps from 0.1 Hz, counts the lag from the phase at DC, and counts a
lag that reads as a lead one whole turn down, so the same slip reads −44 to −33 deg (``signoff sim`` of ``cmfb``,
extracted). A loop gain that is negative at DC prints −180 deg.

2.4 Netlist step that passed with no kit
----------------------------------------

With ``PDK_ROOT`` unset, ``make netlist`` wrote netlists in which every device was ``IS MISSING`` and exited 0,
and the failure showed only later as a singular matrix in every bench. ``scripts/netlist.tcl`` now stops on an
unset ``PDK_ROOT`` or ``PDK``, on a kit path with no xschem library, and on any ``IS MISSING`` line, naming the
variable or the instance and symbol (``tests/test_netlist.py``). Two traps were met on the way. xschem keeps its
own state in global Tcl variables, and a script variable named ``path`` at global level stopped the netlist from
being written, so the script keeps every name inside procedures. ``xschem -q`` also drops the script's own output,
so a failure is written to ``build/netlist/netlist.error`` as well, and make prints that file.

2.5 Offset taken from an operating point that was not shown settled
-------------------------------------------------------------------

On the first cut the ``offset`` deck's operating point converged only through ngspice's transient fallback. With
the new cell it converges by gmin stepping in every one of the 20 samples (``signoff sim`` of ``offset``, extracted).
The deck now also runs a 60 us transient from that operating point and prints the output offset at its end and
the drift as ``vos_settle_uv``, which stays under 0.1 uV in every sample at tt and in the nominal runs at ss and ff.

2.6 Device probes of the block bench after extraction
-----------------------------------------------------

Once ``lowbq_gm`` had its layout key, ``gm_cell`` stopped with "no such device" on every ``@m`` probe, because the
extracted netlist renumbers the devices. The block bench is run with ``signoff sim ... --schematic``, and the
figures that it gives are schematic figures. ``make crossings`` runs it the same way.

2.7 gm_cmfb currents behind the DAC
-----------------------------------

The ``gm_cmfb`` deck biased the cell at 0.45 to 6.59 uA, while the re-centred DAC gives 0.42 to 8.38 uA at codes 0
and 15 over tt, ss and ff (``signoff sim`` of ``dac_cell``). The deck now takes those currents, and the cell keeps
67.4 deg at ff (``signoff sim`` of ``gm_cmfb``, extracted lowbq_gm).

2.8 Noise and AC sweeps of the block runs on different grids
------------------------------------------------------------

The first model fit compared the frequencies of the block's ``.noise`` and ``.ac`` sweeps point by point, and
every run of the 250 kHz range stopped there (``signoff sim`` of ``model``). Both sweeps had 20 points a decade
from 10 Hz, but ``.ac`` ends exactly on its stop frequency while ``.noise`` steps on from its start and ended at
2.24 MHz instead of 2.5 MHz. The fit now interpolates the magnitude of Gm onto the noise frequencies and stops only when the noise
sweep reaches outside the AC sweep.

2.9 Model records run from the wrong folder
-------------------------------------------

The first ``make model`` stopped at its first model transient, because the deck included the header and netlist of
the sign-off run by paths relative to the project, while ngspice runs in the record's own folder. The records
script now resolves both paths before it writes a deck.

2.10 MIM units lost by a multiplier the model ignores
-----------------------------------------------------

A hand-written bench placed three grounded MIM units with ``MF=3``, and the loop figures did not move. The kit's
``cap_mim_m3_1`` subcircuit takes ``m`` and ignores ``MF``, so each line gave one unit. The xschem symbol writes
both, and hand-written decks now give ``m``.

2.11 Multi-finger devices against repeated units
------------------------------------------------

A pfet_01v8_lvt of W = 8 um with ``nf=4`` carried 18 % less than four separate 2 um devices at the same bias
(hand run at tt). A replica built from one finger therefore misjudged the loads. Every matched device of the cell is
a repeated unit (``mult``), never a finger count.

2.12 Idle model cells left with open outputs
--------------------------------------------

The model fit loads the DAC's other three outputs with cells as in the filter, and those cells first had their
outputs open. Under ngbehavior=hsa the open nodes made ngspice step gmin at every point of the DC sweep. The idle outputs are now tied to a 0.9 V source, and the operating
points converge without gmin steps (hand run of the model fit at tt, schematic).

2.13 Supply current read before the loops settled
-------------------------------------------------

The ``idd`` bench averages the supply current from 25 to 30 us after power-up. Before the fix of section 1.16 it
read 172 uA at tt against 215 uA at the settled operating point of the same code (hand runs, schematic). The bench
stands: the hand runs of section 1.16, whose logic pins ramp with the supply where the bench's are held at their
levels, find the common mode settled at latest 9.6 us after the start of a 1 us ramp, 15 us before the window opens.

2.14 V1 load of gm_cmfb one MIM unit short
------------------------------------------

The ``gm_cmfb`` deck placed the four grounded MIM units of V1 with ``MF=4``, which the kit's subcircuit ignores
(section 2.10), so V1 carried one unit per side and the V1 loop read 46.9 deg at tt (``signoff run
signoff/lowbq_gm.toml``, schematic). With ``m=4`` the same run reads 61.4 deg at worst, against 59.7 deg for the
filter's own ``cmfb`` bench at ss. The deck also ran its two bias points at 3.2 and 7.5 uA, the
currents of codes 0 and 15 under the DAC law of the first release. It now runs 2.92 and 9.17 uA, the ends of the
present law, and reads 61.3 deg at worst (ss).

2.15 V1 load of gm_cell left at its first value
-----------------------------------------------

The ``gm_cell`` deck loaded V1 with 1 pF a side, its value from before V1 gained four grounded MIM units, and its
V1 loop read 44.7 deg at ss with the current of code 15. With 3.4 pF a side, the four units and the wire estimate,
it reads 64.2 deg there and 66.3 to 67.3 deg at the bench's 5 uA at tt, ss and ff (``signoff sim`` of
``gm_cell``, schematic). The deck gates no row.

2.16 Block decks left on the old slice
--------------------------------------

After the slice change, ``cmfb.sp`` and ``gm_cell.sp`` still probed the second half tail by its old name and
``gm_cmfb.sp`` still drove the cells with the currents of the old fan-out, so the CMFB and load-current rows gave no
figure and the cell's own row was judged at 3.6 times its currents (``signoff run``, and the review of the changed
slice). ``cmfb.sp`` now reads each load against its own pair device, and the decks drive ib at a quarter of the
half-tail current, 0.805 and 2.53 uA for codes 0 and 15.

2.17 Per-device noise needs the summary count
---------------------------------------------

``noise v(outp,outn) vinp dec 50 1k F`` writes only the total into the second noise plot. ngspice adds one vector
per device only when the sweep is given a points-per-summary count after F, so the noise bench passes 1 there and
writes that plot whole.

2.18 The extracted filter four times slower than the schematic
--------------------------------------------------------------

Magic writes every drawn unit as a device, dummies included, so each cell carried 339 devices, about four times
the instances of its schematic, and one ``thd`` run took 8 min 31 s against about 70 s (``signoff sim``, tt,
1 MHz range). ``scripts/merge_units.py`` now folds the units of one device into one instance with ``m`` and
``mult``, as the schematic writes it, drops the dummies and keeps every parasitic capacitor. The kit scales each
device's mismatch by the square root of ``mult``, so one draw of the merged device has the spread of its units.
The same run takes 2 min 24 s, and the merged netlist is the one that ``signoff/lowbq.toml`` names as the cell's
extraction.

2.19 The project's netlist written over Magic's
-----------------------------------------------

With ``extracted`` set in ``signoff/lowbq_gm.toml`` as well, ``signoff extract`` wrote the merged netlist over
``build/extracted/lowbq_gm.spice``, which the merge reads, so the extraction stopped following the layout. Only
``signoff/lowbq.toml`` names the merged netlist, and the cell's own configuration simulates Magic's.

2.20 Folded resistor without metal on its heads
-----------------------------------------------

The kit's generator draws res_high_po_0p35 folded into legs (``snake 1``) with both heads at its foot but with no
local interconnect or metal1 on them, so LVS found R2 open at both ends. R2 is drawn as two straight units of
17 um in series, which LVS merges.

2.21 Noise shares after the split of the degeneration
-----------------------------------------------------

Once each degeneration resistor was drawn as two halves, in the schematic too, the ``noise`` bench stopped on the
first of them (``xr1a``), because its table of slice devices still named ``xr1`` and ``xr2``, and the three noise
rows gave no value (``signoff run``, extracted). The table names the four halves, and the rows read again.

2.22 Fault patches left on the old lines
----------------------------------------

After the layout script gained the aligned steering units and the resistor halves, the layout hunks of
``steering_on_other_output`` and ``compensation_on_mirror`` no longer applied, and ``signoff run
signoff/lowbq_gm.toml`` reported the fault as an error rather than caught. Both hunks were cut again from the
script as it stands, the same slip on the same line, and every patch is checked with ``patch --dry-run`` before a
run.

2.23 A row without a range voided the bench
-------------------------------------------

The ``tune`` row names no range, and the command benches required ``SIGNOFF_RNG``, so the first runs of the
``tune`` bench stopped before any analysis. Fix: a parameter that a row does not name is read as its default, 0,
as for ``tune``.

2.24 Two devices of one name in lowbq_tune
------------------------------------------

The limiter's bias diode and the ibias mirror were both named MPB, and ngspice stopped on "device already
exists". Fix: the bias pair is MLD and MLN.

2.25 Noise bench stopped on the tuning block
--------------------------------------------

The first sign-off run with ``lowbq_tune`` in the core gave no noise figure in any range: the noise bench sorts
every device into a group, and the devices of ``xtune`` belonged to none, so it stopped (``signoff run``, all three
corners). Fix: the tuning block is a group of its own in ``lowbq/noise_shares.py`` and in the datasheet's noise table.

2.26 Planted servo fault voided at ff
-------------------------------------

In the same run the ``servo_inputs_swapped`` fault printed margins far below zero at tt and ss, but at ff the
``tune`` bench stopped with an error because ibias never settled, so ``signoff run`` found no row that went from pass
to fail. Cause: the settling measurement raised an error where it should have printed a failing figure. Fix: a
power-up that does not settle within the run prints the run's length, 60 us, which fails the settling row, and the
margins are printed in every case. The fault is then caught at all three corners.

2.27 Fault patch left on the redrawn schematic
----------------------------------------------

The patch of ``servo_inputs_swapped`` changes label lines of ``lowbq_tune.sch``, and every redraw of the schematic
(the picture work, the final sizes, each note change) moved them. Fix: the patch is made again from the generator
after each change and applied to a copy of the tree with ``patch --dry-run`` before a run.

2.28 Master CMFB read with the tuning loop closed
-------------------------------------------------

Opened alone, the master's CMFB loop read a negative gain below the tuning loop's bandwidth, because the servo's
integrator answers a common-mode step through its finite rejection and moves the master's tail, so the margin
counted from DC read −180 deg (plain deck of the tuning block, tt). Fix: while the CMFB is measured, the ``tune``
bench holds the gate of MC at its operating point through 1 GH into 1 F, so the two loops are read apart.

2.29 Power-up at the crossings run at 125 C only
------------------------------------------------

The first ``make crossings`` with ``powerup`` ran the cold crossings at 125 C, because the row's ``temp = 125``
overrides a crossing's own temperature, so ff_cold_low and ss_passives_low were never run cold. Fix: the crossing run
passes ``--at temp=-40,125``, so every crossing also runs at its own temperature (1.79 mV at worst in both modes).

2.30 Compensation fault patch against the new replica
-----------------------------------------------------

The patch of ``compensation_on_mirror`` still carried R2's old length of 10 um in its context, which ``patch``
took with fuzz and ``git apply`` refused, and its new label l135 now names the replica's inn label in
``lowbq_gm.sch``. Fix: the patch is made again from copies of the schematic and layout script, with the label l139.
The ``gm_cell`` deck's list of shared devices also missed M24, the replica's new half, and now holds it.

2.31 Master CMFB margin read from 10 Hz
---------------------------------------

The ``tune`` bench swept from 10 Hz and took the phase from its first point, but the master CMFB's dominant pole
lies at 30 to 300 Hz over the corners and crossings, so the loop gain at 10 Hz already lagged by 11.8, 19.3 and
4.2 deg at tt, ss and ff and the margins read 87.9, 94.1 and 81.3 deg. Fix: both sweeps start at 0.01 Hz, where
the loop is at DC, which takes those lags off the master CMFB's margins at the same crossovers; the tuning loop's
margins move by less than 1 deg (``signoff sim`` of ``tune``, schematic).

2.32 CMFB margins read from the voltage injection alone
-------------------------------------------------------

The ``cmfb`` deck, which ``cmfb_held`` runs, took each common-mode loop gain as −v(node)/v(sense) from a series
voltage source at the sense break, on the ground that the sense gates lie far above the node's impedance. Near the
V2 loop's crossover on the extracted cell the ratio of the currents into the two sides of the break is only about
31 dB, so at ss, 1.7 V, 125 C that reading gave 50.2 deg where the return ratio is 49.4 deg, and the row
``cmfb_pm_tuned`` passed. Fix: the deck also injects a shunt current at each break and combines the two AC runs by
Middlebrook's formula, as the ``tune`` bench does.

2.33 Junction value with a scale suffix
---------------------------------------

With M48's units at 25 um Magic wrote the shared junction of the ten units as ``ps=1.0116k``, and
``merge_units.py`` stopped on it as not a number. Fix: the script reads SPICE numbers with their scale suffixes, and
still refuses any other text.

2.34 Mismatch runs of the cmfb deck made four times slower
----------------------------------------------------------

With the return ratio (note 2.32) a run of the ``cmfb`` deck took about 90 s with eight runs side by side, where
the last CI had a median of 23 s, and the
``load_current`` row runs it 90 times with mismatch, in the sign-off and in the planted fault of the open V1 tie,
which ran past signoff's 60 minutes on its two cores. The row needs only the operating point. Fix: the deck's
parameter ``loops`` = 0 skips the four AC runs of each code, and the row sets it, which takes such a run to about
15 s; the loop rows run at loops = 1, and ``make crossings`` sets it for its mismatch samples of ``cmfb``.

