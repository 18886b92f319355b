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

The figures are from the extracted lowbq_gm in all four instances, with the DAC and the caps from their schematics
and estimated top-level wire loads. The ``gm_cell`` deck probes device operating points, so it runs on the schematic
of lowbq_gm. The trim code is picked at 27 C, so the search at a crossing depends only on its process, supply and
passives. ss_hot picks as ss does, and ff_hot_low as ff_cold_low. The figures below are from one run of ``make
crossings JOBS=8`` at this revision, which ``scripts/crossings_table.py`` also writes into
``crossings/results.csv``.

2. Trim
=======

The DAC sets each slice's half-tail current to (iref / 24) · (7 + code) in every range. The table below gives the
code that the search picks and f0 after trim in each range. The tt, ss and ff rows are from ``signoff run
signoff/lowbq.toml`` and the crossings from ``make crossings``, both on the extracted lowbq_gm.

================  =========  ===============  ===============  ===============
Corner            Codes      f0, 250 kHz      f0, 500 kHz      f0, 1 MHz
================  =========  ===============  ===============  ===============
tt                4, 4, 5    246.6 kHz        492.7 kHz        1015.6 kHz
ss                13, 12, 12 250.9 kHz        497.5 kHz        1004.3 kHz
ff                0, 1, 1    243.1 kHz        514.7 kHz        1024.0 kHz
ss_hot            13, 12, 12 250.9 kHz        497.5 kHz        1004.3 kHz
ff_cold_low       1, 1, 1    256.2 kHz        511.5 kHz        1019.6 kHz
ss_passives_low   1, 1, 1    251.2 kHz        501.7 kHz        1000.7 kHz
ff_passives_high  11, 11, 11 250.2 kHz        500.6 kHz        1001.9 kHz
ff_hot_low        1, 1, 1    256.2 kHz        511.5 kHz        1019.6 kHz
================  =========  ===============  ===============  ===============

The codes are given in the order 250 kHz, 500 kHz and 1 MHz. Every crossing picks a code from 1 to 13 in every range,
and ff picks code 0 in the 250 kHz range at the lower end of the trim. The DAC's steps stay between 0.985 and 1.003 of
the mean step, and its output PMOS keeps at least 797 mV of headroom at every crossing (``dac_cell``).

3. Filter
=========

THD at 200 mVpp differential and 50 kHz, and the gain at f0 relative to DC at −40 C and 125 C with the 27 C code
held, are given in the table below for each crossing and range.

================  ==============================  ===============================
Crossing          THD, 250 k / 500 k / 1 M (dBc)  Gain at f0, worst of the ranges
================  ==============================  ===============================
ss_hot            −60.5 / −64.5 / −70.3           −3.43 dB
ff_cold_low       −42.2 / −47.6 / −53.5           −3.24 dB
ss_passives_low   −42.0 / −47.3 / −53.2           −3.24 dB
ff_passives_high  −59.8 / −64.5 / −70.4           −3.52 dB
ff_hot_low        −45.6 / −50.3 / −56.1           −3.24 dB
================  ==============================  ===============================

Every crossing meets the THD row of −40 dBc in every range, and ss_passives_low has the least margin in every
range. ``make crossings`` therefore runs ten mismatch samples of ``thd`` there in each range, with the results in
the next table.

=======  ===============  ===================  =====================
Range    Nominal          10 samples           Worst against −40 dBc
=======  ===============  ===================  =====================
250 kHz  −42.0 dBc        −41.8 to −38.9 dBc   missed by 1.1 dB
500 kHz  −47.3 dBc        −47.4 to −41.0 dBc   met by 1.0 dB
1 MHz    −53.2 dBc        −53.2 to −43.4 dBc   met by 3.4 dB
=======  ===============  ===================  =====================

The target of −42 dBc in every sample is met in the 1 MHz range and missed in the other two. In the 250 kHz range
five of the ten samples miss −40 dBc, against one on the schematic of this revision's slice. The case stays listed in
``signoff/pending`` with its best figure, after the three attempts of failure note 1.26.

The common-mode loops keep at least 49.0 deg of margin at the crossings without mismatch, at ss_hot in the 1 MHz
range, which misses the 50 deg limit of the ``cmfb`` rows by 1.0 deg, and at least 53.9 deg at the other crossings
(ff_hot_low, 250 kHz range). Every load carries its pair's current to within 6.8 % without mismatch.
With ten mismatch samples at ss_hot, the crossing of least margin, the margin is at least 55.2 and 56.2 deg in the
250 and 500 kHz ranges and 45.5 deg in the 1 MHz range, against 51.4 deg on the schematic, and the load errors stay
within −11.3 and +11.1 % (limit ±30 %). The case of ss_hot in the 1 MHz range, with and without mismatch, is listed
in ``signoff/pending`` with its best figure (failure note 1.28).

4. Blocks
=========

The ``gm_cell`` deck runs one cell's schematic at 1.38 uA into ib, the current of code 5 at tt, with four slices.
Its figures at each crossing are given in the next table.

================  =======  ======  ==================  =============================
Crossing          Gm       Droop   Middle tail margin  Least saturation margin
================  =======  ======  ==================  =============================
ss_hot            133 uS   2.6 %   113 mV              −51 mV (replica cascode M15)
ff_cold_low       195 uS   5.8 %   156 mV              154 mV
ss_passives_low   193 uS   5.8 %   119 mV              109 mV
ff_passives_high  134 uS   2.6 %   153 mV              −214 mV (replica cascode M15)
ff_hot_low        147 uS   3.4 %   158 mV              −211 mV (replica cascode M15)
================  =======  ======  ==================  =============================

At the hot crossings the replica's cascode M15 leaves saturation, because the load's gate-source voltage falls with
temperature faster than the cascode bias follows it. The revision before the slice repairs shows the same, −212 mV at
ff_hot_low and −53 mV at ss_hot (``signoff sim`` of ``gm_cell`` at those crossings, schematic). The load errors of the
``cmfb`` deck stay within 6.8 % there, so the replica still sets the loads, and the case is listed in
``signoff/pending``.

At ss_passives_low with the current of code 1, the code picked there, the cell's Gm droops by 13.4 % at ±100 mV
with one slice, against 18.1 % for the slice before the repairs at its own code-1 current (``signoff sim`` of
``gm_cell`` with ``--at ibias``, schematic, at the revision before the redraw, which this run did not repeat).
