===============
lowbq crossings
===============

1. Conditions
=============

The three sign-off corners tie the transistor corner to a supply, a temperature and a passive corner. The five
crossings separate them, and are defined in ``crossings/lowbq_crossings.toml``, which includes the sign-off
configuration. They are listed in the table below.

================  =======  =====  ======  ========
Crossing          Process  VDD    Temp    Passives
================  =======  =====  ======  ========
ss_hot            ss       1.7 V  125 C   high
ff_cold_low       ff       1.7 V  −40 C   low
ss_passives_low   ss       1.7 V  −40 C   low
ff_passives_high  ff       1.9 V  125 C   high
ff_hot_low        ff       1.7 V  125 C   low
================  =======  =====  ======  ========

The figures are from the schematics of lowbq_gm, the DAC and the caps, with estimated wire loads, because the
sliced lowbq_gm is not redrawn yet. The trim code is picked at 27 C, so the search at a crossing depends only on its
process, supply and passives. ss_hot picks as ss does, and ff_hot_low as ff_cold_low. The figures below are from
one run of ``make crossings`` at this revision, which ``scripts/crossings_table.py`` also writes into
``crossings/results.csv``.

2. Trim
=======

The DAC sets each slice's half-tail current to (iref / 24) · (7 + code) in every range. The table below gives the
code that the search picks and f0 after trim in each range. The tt, ss and ff rows are from ``signoff run
signoff/lowbq.toml`` and the crossings from ``make crossings`` (schematics).

================  =========  ===============  ===============  ===============
Corner            Codes      f0, 250 kHz      f0, 500 kHz      f0, 1 MHz
================  =========  ===============  ===============  ===============
tt                5, 5, 5    252.7 kHz        505.0 kHz        1008.6 kHz
ss                13, 13, 12 251.1 kHz        503.4 kHz        996.2 kHz
ff                1, 1, 1    256.0 kHz        511.2 kHz        1018.8 kHz
ss_hot            13, 13, 12 251.1 kHz        503.4 kHz        996.2 kHz
ff_cold_low       1, 1, 1    254.1 kHz        507.5 kHz        1012.1 kHz
ss_passives_low   1, 1, 1    250.8 kHz        501.0 kHz        999.3 kHz
ff_passives_high  12, 12, 12 250.7 kHz        501.7 kHz        1004.7 kHz
ff_hot_low        1, 1, 1    254.1 kHz        507.5 kHz        1012.1 kHz
================  =========  ===============  ===============  ===============

Every crossing picks a code from 1 to 13 in every range. The DAC's steps stay between 6.52 and 6.66 % of the mean
step, and its output PMOS keeps at least 797 mV of headroom at every crossing (``dac_cell``).

3. Filter
=========

THD at 200 mVpp differential and 50 kHz, and the gain at f0 relative to DC at −40 C and 125 C with the 27 C code
held, are given in the table below for each crossing and range.

================  ==============================  ===============================
Crossing          THD, 250 k / 500 k / 1 M (dBc)  Gain at f0, worst of the ranges
================  ==============================  ===============================
ss_hot            −60.8 / −65.4 / −70.4           −3.44 dB
ff_cold_low       −42.0 / −47.4 / −53.3           −3.32 dB
ss_passives_low   −41.7 / −47.0 / −52.9           −3.28 dB
ff_passives_high  −61.0 / −65.7 / −71.5           −3.54 dB
ff_hot_low        −45.9 / −50.5 / −56.3           −3.32 dB
================  ==============================  ===============================

Every crossing meets the THD row of −40 dBc in every range, and ss_passives_low has the least margin in every
range. ``make crossings`` therefore runs ten mismatch samples of ``thd`` there in each range, with the results in
the next table. The target of −42 dBc in every sample is met in the 1 MHz range. In the 250 kHz range nine samples
meet −40 dBc and sample 2 reads −38.99 dBc, with HD2 at −43.4 dBc from the offset between the input and feedback
cells and HD3 at −40.9 dBc. That case is listed in ``signoff/pending`` after the three attempts of the failure
notes.

=======  ===============  ===================  =====================
Range    Nominal          10 samples           Worst against −40 dBc
=======  ===============  ===================  =====================
250 kHz  −41.7 dBc        −42.0 to −39.0 dBc   missed by 1.0 dB
500 kHz  −47.0 dBc        −47.0 to −41.0 dBc   met by 1.0 dB
1 MHz    −52.9 dBc        −52.3 to −43.1 dBc   met by 3.1 dB
=======  ===============  ===================  =====================

The common-mode loops keep at least 55.3 deg of margin at the crossings (ss_hot, 1 MHz range) and every load
carries its pair's current to within 6.8 % without mismatch. With ten mismatch samples at ss_hot, the crossing of
least margin in this run, the margin is at least 51.4 deg in the 1 MHz range (limit 50 deg) and the load errors
stay within −14.3 and +8.2 % (limit ±30 %). At ff_cold_low, the crossing of least margin in the first release's
run, ten samples gave at least 55.4 deg and −16.9 to +10.2 %.

4. Blocks
=========

The ``gm_cell`` deck runs one cell at 1.38 uA into ib, the current of code 5 at tt, with four slices. Its figures
at each crossing are given in the next table.

================  =======  ======  ==================  =============================
Crossing          Gm       Droop   Middle tail margin  Least saturation margin
================  =======  ======  ==================  =============================
ss_hot            131 uS   2.5 %   121 mV              −51 mV (replica cascode M15)
ff_cold_low       196 uS   5.9 %   164 mV              154 mV
ss_passives_low   196 uS   5.9 %   128 mV              109 mV
ff_passives_high  132 uS   2.5 %   158 mV              −214 mV (replica cascode M15)
ff_hot_low        145 uS   3.3 %   164 mV              −211 mV (replica cascode M15)
================  =======  ======  ==================  =============================

At the hot crossings the replica's cascode M15 leaves saturation, because the load's gate-source voltage falls with
temperature faster than the cascode bias follows it. The revision before the slice repairs shows the same, −212 mV at
ff_hot_low and −53 mV at ss_hot (``signoff sim`` of ``gm_cell`` at those crossings, schematic). The load errors of the
``cmfb`` deck stay within 6.8 % there, so the replica still sets the loads, and the case is listed in
``signoff/pending``.

At ss_passives_low with the current of code 1, the code picked there, the cell's Gm droops by 13.4 % at ±100 mV
with one slice, against 18.1 % for the slice before the repairs at its own code-1 current (``signoff sim`` of
``gm_cell`` with ``--at ibias``, schematic).
