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

The figures are from the extracted lowbq_gm in all four instances, with the DAC, the caps and the tuning block
lowbq_tune from their schematics and estimated top-level wire loads. The ``gm_cell`` deck probes device operating
points, so it runs on the schematic of lowbq_gm, and the ``tune`` bench holds only lowbq_tune and lowbq_dac, both
from their schematics. The trim code is picked at 27 C, so the search at a crossing depends only on its process,
supply and passives. ss_hot picks as ss does, and ff_hot_low as ff_cold_low. The figures below are from one run of
``make crossings JOBS=3`` at this revision, which ``scripts/crossings_table.py`` also writes into
``crossings/results.csv``. The runs named below are its logs of the same names in ``build/crossings``.

2. Trim
=======

The DAC sets each slice's half-tail current to (iref / 24) · (7 + code) in every range. The table below gives the
code that the search picks with the fixed reference and f0 after trim in each range. The crossings are from run
``trim_codes`` of ``make crossings``. The tt, ss and ff rows are from ``signoff run signoff/lowbq.toml`` at the
revision before the tuning block, which this run did not repeat. Both are on the extracted lowbq_gm.

================  ==========  ===============  ===============  ===============
Corner            Codes       f0, 250 kHz      f0, 500 kHz      f0, 1 MHz
================  ==========  ===============  ===============  ===============
tt                4, 4, 5     246.6 kHz        492.7 kHz        1015.6 kHz
ss                13, 12, 12  250.9 kHz        497.5 kHz        1004.3 kHz
ff                0, 1, 1     243.1 kHz        514.7 kHz        1024.0 kHz
ss_hot            13, 12, 12  250.9 kHz        497.5 kHz        1004.3 kHz
ff_cold_low       1, 1, 1     255.3 kHz        509.9 kHz        1016.2 kHz
ss_passives_low   1, 1, 1     251.2 kHz        501.7 kHz        1000.7 kHz
ff_passives_high  11, 11, 11  249.9 kHz        499.9 kHz        1000.5 kHz
ff_hot_low        1, 1, 1     255.3 kHz        509.9 kHz        1016.2 kHz
================  ==========  ===============  ===============  ===============

The codes are given in the order 250 kHz, 500 kHz and 1 MHz. Every crossing picks a code from 1 to 13 in every range,
and ff picks code 0 in the 250 kHz range at the lower end of the trim. The DAC's steps stay between 0.985 and 1.003 of
the mean step, and its output PMOS keeps at least 797 mV of headroom at every crossing (``dac_cell``).

3. Filter
=========

THD at 200 mVpp differential and 50 kHz (run ``thd``), and the gain at f0 relative to DC at −40 C and 125 C with
the 27 C code held and the fixed reference (run ``ac``), are given in the table below for each crossing and range.

================  ==============================  ===============================
Crossing          THD, 250 k / 500 k / 1 M (dBc)  Gain at f0, worst of the ranges
================  ==============================  ===============================
ss_hot            −60.5 / −64.4 / −70.2           −3.43 dB
ff_cold_low       −42.2 / −47.6 / −53.5           −3.24 dB
ss_passives_low   −42.0 / −47.3 / −53.2           −3.24 dB
ff_passives_high  −59.7 / −64.4 / −70.3           −3.52 dB
ff_hot_low        −45.5 / −50.1 / −56.0           −3.24 dB
================  ==============================  ===============================

Every crossing meets the THD row of −40 dBc in every range, and ss_passives_low has the least margin in every
range. ``make crossings`` therefore runs ten mismatch samples of ``thd`` there in each range (runs
``thd_rng0_mismatch``, ``thd_rng2_mismatch`` and ``thd_rng1_mismatch``), with the results in the next table.

=======  ===============  ===================  =====================
Range    Nominal          10 samples           Worst against −40 dBc
=======  ===============  ===================  =====================
250 kHz  −42.0 dBc        −42.2 to −37.9 dBc   missed by 2.1 dB
500 kHz  −47.3 dBc        −47.9 to −42.8 dBc   met by 2.8 dB
1 MHz    −53.2 dBc        −52.8 to −45.2 dBc   met by 5.2 dB
=======  ===============  ===================  =====================

The target of −42 dBc in every sample is met in the 500 kHz and 1 MHz ranges and missed in the 250 kHz range. There
two of the ten samples miss −40 dBc, and sample 3 reads −37.9 dBc. The netlist now holds lowbq_tune and the changed
DAC, so the same seeds draw other samples than in the run before the tuning block, in which five of the ten missed.
The case stays listed in ``signoff/pending`` after the three attempts of failure note 1.26.

The common-mode loops keep at least 49.3 deg of margin at the crossings without mismatch (run ``cmfb``), at ss_hot
in the 1 MHz range, which misses the 50 deg limit of the ``cmfb`` rows by 0.7 deg, and at least 53.9 deg at the
other crossings (ff_hot_low, 250 kHz range). Every load carries its pair's current to within 6.8 % without
mismatch. With ten mismatch samples at ss_hot, the crossing of least margin (run ``cmfb_mismatch``), the margin is at
least 55.6 and 56.2 deg in the 250 and 500 kHz ranges and 46.6 deg in the 1 MHz range, and the load errors stay
within −12.8 and +13.3 % (limit ±30 %). The case of ss_hot in the 1 MHz range, with and without mismatch, is listed
in ``signoff/pending`` (failure note 1.28).

4. Tuning mode
==============

With tune = 1 the bias comes from the master-slave loop in lowbq_tune, so f0 follows Ra · C. Row
``f0_drift_tuned`` holds the drift of f0 from 27 C within −6 and +3 % at −40 and 125 C with the 27 C code held, in
every range. ``make crossings`` runs ``ac`` once in each mode, and each crossing is then run at −40 and 125 C with
its own process, supply and passives. The table below gives the drift in both modes and the codes picked at 27 C
(runs ``ac`` and ``ac_tuned``).

================  =======  ========  ========  ========  ========  ===========
Crossing          Range    Fixed,    Fixed,    Tuned,    Tuned,    Codes,
                           −40 C     125 C     −40 C     125 C     fixed/tuned
================  =======  ========  ========  ========  ========  ===========
ss_hot            250 kHz  +14.03 %  −14.29 %  +2.44 %   −2.60 %   13 / 13
ss_hot            500 kHz  +13.60 %  −14.34 %  +2.01 %   −2.70 %   12 / 13
ss_hot            1 MHz    +13.09 %  −14.22 %  +1.23 %   −2.71 %   12 / 13
ff_cold_low       250 kHz  +14.65 %  −13.96 %  +1.98 %   −3.41 %   1 / 2
ff_cold_low       500 kHz  +14.72 %  −13.99 %  +2.02 %   −3.34 %   1 / 2
ff_cold_low       1 MHz    +14.87 %  −14.03 %  +2.09 %   −3.17 %   1 / 2
ss_passives_low   250 kHz  +14.38 %  −14.40 %  +1.05 %   −3.48 %   1 / 2
ss_passives_low   500 kHz  +14.43 %  −14.24 %  +1.06 %   −2.93 %   1 / 2
ss_passives_low   1 MHz    +14.53 %  −14.30 %  +1.10 %   −2.44 %   1 / 2
ff_passives_high  250 kHz  +12.75 %  −13.47 %  +2.48 %   −4.34 %   11 / 13
ff_passives_high  500 kHz  +12.83 %  −13.49 %  +2.46 %   −4.00 %   11 / 13
ff_passives_high  1 MHz    +12.99 %  −13.51 %  +2.42 %   −3.15 %   11 / 13
ff_hot_low        250 kHz  +14.65 %  −13.96 %  +1.98 %   −3.41 %   1 / 2
ff_hot_low        500 kHz  +14.72 %  −13.99 %  +2.02 %   −3.34 %   1 / 2
ff_hot_low        1 MHz    +14.87 %  −14.03 %  +2.09 %   −3.17 %   1 / 2
================  =======  ========  ========  ========  ========  ===========

Every crossing meets ``f0_drift_tuned`` in every range. The least margin is 0.52 % at ff_passives_high, where the
drift at −40 C reads +2.48 % in the 250 kHz range, +2.46 % in the 500 kHz range and +2.42 % in the 1 MHz range. The
stretch row of ±2 % is missed by 24 of the 30 values. With the loop, the gain at f0 stays between −3.59 and
−3.10 dB, and its lowest value is at ss_hot in the 1 MHz range at 125 C, 0.01 dB inside the −3.6 dB limit. The
``ac`` run with the fixed reference also judges ``f0_drift_tuned`` and its stretch row, because its ``--at tune=0``
overrides their mode. Their misses there (+14.87 % at worst) belong to the fixed reference and are not cases of the
tuning mode.

The ``tune`` bench runs lowbq_tune alone with tune high, code 7 and ibias into the DAC. The next table gives the
margins and crossover frequencies of the tuning loop and of the master's CMFB, the time after power-up until ibias
stays within 0.5 % of its final current, and that current (run ``tune``, lowbq_tune and lowbq_dac from their
schematics).

================  ========  =========  ========  =========  ========  =======
Crossing          Loop PM   Loop fc    CMFB PM   CMFB fc    Settling  ibias
================  ========  =========  ========  =========  ========  =======
ss_hot            77.2 deg  103 kHz    87.3 deg  1.72 MHz   8.5 us    8.8 uA
ff_cold_low       69.6 deg  198 kHz    82.0 deg  3.25 MHz   5.3 us    7.0 uA
ss_passives_low   79.6 deg  109 kHz    87.3 deg  3.12 MHz   8.8 us    7.3 uA
ff_passives_high  71.1 deg  145 kHz    85.8 deg  1.79 MHz   5.3 us    8.2 uA
ff_hot_low        76.8 deg  129 kHz    79.1 deg  2.30 MHz   6.6 us    13.9 uA
================  ========  =========  ========  =========  ========  =======

Every crossing meets ``tune_pm`` (50 deg) and its stretch target of 60 deg, with 69.6 deg at worst in the tuning
loop at ff_cold_low, and ``tune_settle`` (20 us), with 8.8 us at worst at ss_passives_low.

``make crossings`` picks the crossing and temperature of the 1 MHz range nearest either limit of
``f0_drift_tuned`` in run ``ac_tuned`` (``scripts/worst_crossing.py``). This is ff_passives_high at −40 C, with
+2.42 % against +3 %, and ten mismatch samples of ``ac`` run there with tune = 1 (run ``ac_tuned_mismatch``). Their
figures are given in the next table.

==============  =========  ====================  =======  ==========================
Figure          Nominal    10 samples            Sigma    Worst against the limit
==============  =========  ====================  =======  ==========================
f0 drift        +2.42 %    +1.28 to +3.76 %      0.69 %   missed by 0.76 % (+3 %)
Gain at f0      −3.45 dB   −3.55 to −3.37 dB     0.05 dB  met by 0.05 dB (−3.6 dB)
Code            13         12 to 14
==============  =========  ====================  =======  ==========================

Two of the ten samples drift past +3 %, sample 4 with +3.07 % and sample 8 with +3.76 %. Both pick code 12, one
below the nominal code, and the two samples that pick code 14 drift least (+1.28 and +1.62 %). ``f0_drift_tuned``
has no samples, so ``signoff`` judges none of these values, and they are compared with its limit here. Row
``gain_f0_mismatch`` is met in every sample.

5. Blocks
=========

The ``gm_cell`` deck runs one cell's schematic at 1.38 uA into ib, the current of code 5 at tt, with four slices.
Its figures at each crossing are given in the next table (run ``gm_cell``).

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
