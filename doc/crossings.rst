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
supply and passives. ss_hot picks as ss does, and ff_hot_low as ff_cold_low. The figures below come from two
revisions. At this revision, with the compensation of failure note 1.38, ``make crossings JOBS=3`` ran ``gm_cell``,
``dac_cell``, ``trim_codes`` and ``ac``, and the rest of its first part ran by hand with the Makefile's own commands
at ``-j 4`` into the same logs: ``ac_tuned``, ``tune``, ``thd``, ``cmfb``, ``cmfb_held`` and ``powerup``. Against the
earlier revision's figures in ``crossings/results.csv``, the loop margins of ``cmfb``, ``cmfb_held`` and ``gm_cell``
moved, and every other figure of those runs by less than 0.1 % or 0.002 in its own unit. The
mismatch runs of its second part (``thd_rng0_mismatch``, ``thd_rng1_mismatch``, ``thd_rng2_mismatch``,
``cmfb_mismatch`` and ``ac_tuned_mismatch``) were not run again, so their figures below, and
``crossings/results.csv``, which ``scripts/crossings_table.py`` writes only from a whole set of logs, are those of the
earlier revision's run of ``make crossings JOBS=7``, whose extraction gave each device another mismatch draw
(failure note 1.38). The runs named below are its logs of the same names in ``build/crossings``.

2. Trim
=======

The DAC sets each slice's half-tail current to (iref / 24) · (7 + code) in every range. The table below gives the
code that the search picks with the fixed reference and f0 after trim in each range. The crossings are from run
``trim_codes`` of ``make crossings``. The tt, ss and ff rows are from ``signoff run signoff/lowbq.toml`` at this
revision. Both are on the extracted lowbq_gm.

================  ==========  ===============  ===============  ===============
Corner            Codes       f0, 250 kHz      f0, 500 kHz      f0, 1 MHz
================  ==========  ===============  ===============  ===============
tt                5, 5, 5     253.4 kHz        506.3 kHz        1010.5 kHz
ss                12, 12, 12  249.1 kHz        498.9 kHz        1000.8 kHz
ff                1, 1, 1     256.4 kHz        511.4 kHz        1017.2 kHz
ss_hot            12, 12, 12  249.1 kHz        498.9 kHz        1000.8 kHz
ff_cold_low       1, 1, 1     254.2 kHz        507.6 kHz        1011.5 kHz
ss_passives_low   1, 1, 1     250.1 kHz        499.5 kHz        995.9 kHz
ff_passives_high  11, 11, 11  249.0 kHz        498.1 kHz        996.7 kHz
ff_hot_low        1, 1, 1     254.2 kHz        507.6 kHz        1011.5 kHz
================  ==========  ===============  ===============  ===============

The codes are given in the order 250 kHz, 500 kHz and 1 MHz. Every corner and crossing picks one code in all three
ranges, from 1 to 12. The DAC's steps stay between 0.985 and 1.003 of
the mean step, and its output PMOS keeps at least 797 mV of headroom at every crossing (``dac_cell``).

3. Filter
=========

THD at 200 mVpp differential and 50 kHz (run ``thd``), and the gain at f0 relative to DC at −40 C and 125 C with
the 27 C code held and the fixed reference (run ``ac``), are given in the table below for each crossing and range.

================  ==============================  ===============================
Crossing          THD, 250 k / 500 k / 1 M (dBc)  Gain at f0, worst of the ranges
================  ==============================  ===============================
ss_hot            −60.1 / −64.7 / −70.5           −3.43 dB
ff_cold_low       −42.2 / −47.6 / −53.5           −3.24 dB
ss_passives_low   −42.0 / −47.3 / −53.2           −3.20 dB
ff_passives_high  −59.9 / −64.5 / −70.4           −3.52 dB
ff_hot_low        −45.5 / −50.2 / −56.0           −3.24 dB
================  ==============================  ===============================

Every crossing meets the THD row of −40 dBc in every range, and ss_passives_low has the least margin in every
range. ``make crossings`` therefore runs ten mismatch samples of ``thd`` there in each range (runs
``thd_rng0_mismatch``, ``thd_rng2_mismatch`` and ``thd_rng1_mismatch``), with the results in the next table.

=======  ===============  ===================  =====================
Range    Nominal          10 samples           Worst against −40 dBc
=======  ===============  ===================  =====================
250 kHz  −42.0 dBc        −42.3 to −40.1 dBc   met by 0.1 dB
500 kHz  −47.3 dBc        −47.5 to −43.6 dBc   met by 3.6 dB
1 MHz    −53.2 dBc        −53.2 to −43.8 dBc   met by 3.8 dB
=======  ===============  ===================  =====================

Every sample meets −40 dBc in every range. The target of −42 dBc in every sample is met in the 500 kHz and 1 MHz
ranges and missed in the 250 kHz range, where sample 4 reads −40.1 dBc.

The common-mode loops keep at least 54.1 deg of margin at the crossings without mismatch (run ``cmfb``), at
ff_hot_low in the 250 kHz range, and every load carries its pair's current to within 5.1 % without mismatch. Each
loop is read by its return ratio (failure note 2.32), on the compensation of failure note 1.38. The ten mismatch
samples at ff_hot_low (run ``cmfb_mismatch``) were not run again on that compensation: on the one before it, read
by the voltage injection alone and on the earlier extraction's draw, the margin was at least 52.5, 52.9 and
52.9 deg in the 250 kHz, 500 kHz and 1 MHz ranges, and the load errors stayed within −13.9 and +7.1 % (limit
±30 %).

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
ss_hot            250 kHz  +12.76 %  −14.17 %  +1.27 %   −1.62 %   12 / 13
ss_hot            500 kHz  +12.85 %  −13.91 %  +1.24 %   −1.19 %   12 / 13
ss_hot            1 MHz    +13.04 %  −13.94 %  +1.17 %   −0.14 %   12 / 13
ff_cold_low       250 kHz  +14.64 %  −13.82 %  +1.98 %   −3.01 %   1 / 2
ff_cold_low       500 kHz  +14.71 %  −13.89 %  +2.01 %   −3.06 %   1 / 2
ff_cold_low       1 MHz    +14.84 %  −13.99 %  +2.07 %   −3.12 %   1 / 2
ss_passives_low   250 kHz  +14.37 %  −14.13 %  +1.04 %   −2.31 %   1 / 2
ss_passives_low   500 kHz  +14.41 %  −14.18 %  +1.06 %   −2.33 %   1 / 2
ss_passives_low   1 MHz    +14.51 %  −14.27 %  +1.09 %   −2.38 %   1 / 2
ff_passives_high  250 kHz  +12.75 %  −13.32 %  +2.48 %   −3.21 %   11 / 13
ff_passives_high  500 kHz  +12.82 %  −13.38 %  +2.46 %   −3.15 %   11 / 13
ff_passives_high  1 MHz    +12.97 %  −13.48 %  +2.42 %   −2.99 %   11 / 13
ff_hot_low        250 kHz  +14.64 %  −13.82 %  +1.98 %   −3.01 %   1 / 2
ff_hot_low        500 kHz  +14.71 %  −13.89 %  +2.01 %   −3.06 %   1 / 2
ff_hot_low        1 MHz    +14.84 %  −13.99 %  +2.07 %   −3.12 %   1 / 2
================  =======  ========  ========  ========  ========  ===========

Every crossing meets ``f0_drift_tuned`` in every range. The least margin is 0.52 % at ff_passives_high, where the
drift at −40 C reads +2.48 % in the 250 kHz range, +2.46 % in the 500 kHz range and +2.42 % in the 1 MHz range. The
stretch row of ±2 % is missed by 19 of the 30 values. With the loop, the gain at f0 stays between −3.57 and
−3.09 dB, and its lowest values are in the 1 MHz range at 125 C, −3.570 dB at ff_passives_high and −3.563 dB at
ss_hot, 0.03 and 0.04 dB inside the −3.6 dB limit. The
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
ss_hot            76.6 deg  103 kHz    78.1 deg  1.72 MHz   8.5 us    8.8 uA
ff_cold_low       69.2 deg  198 kHz    73.8 deg  3.25 MHz   5.3 us    7.0 uA
ss_passives_low   79.0 deg  109 kHz    75.2 deg  3.12 MHz   8.8 us    7.3 uA
ff_passives_high  70.5 deg  145 kHz    77.1 deg  1.79 MHz   5.3 us    8.2 uA
ff_hot_low        76.3 deg  129 kHz    77.1 deg  2.30 MHz   6.6 us    13.9 uA
================  ========  =========  ========  =========  ========  =======

Every crossing meets ``tune_pm`` (50 deg) and its stretch target of 60 deg, with 69.2 deg at worst in the tuning
loop at ff_cold_low, and ``tune_settle`` (20 us), with 8.8 us at worst at ss_passives_low.

``make crossings`` picks the crossing and temperature of the 1 MHz range nearest either limit of
``f0_drift_tuned`` in run ``ac_tuned`` (``scripts/worst_crossing.py``). This is ff_passives_high at −40 C, with
+2.42 % against +3 %, and ten mismatch samples of ``ac`` run there with tune = 1 (run ``ac_tuned_mismatch``). Their
figures are given in the next table.

==============  =========  ====================  =======  ==========================
Figure          Nominal    10 samples            Sigma    Worst against the limit
==============  =========  ====================  =======  ==========================
f0 drift        +2.42 %    +1.11 to +3.81 %      0.74 %   missed by 0.81 % (+3 %)
Gain at f0      −3.45 dB   −3.51 to −3.39 dB     0.04 dB  met by 0.09 dB (−3.6 dB)
Code            13         12 to 14
==============  =========  ====================  =======  ==========================

One of the ten samples drifts past +3 %, sample 8 with +3.81 %. It picks code 12, one below the nominal code, and
the two samples that pick code 14 drift least (+1.11 and +1.55 %). ``f0_drift_tuned``
has no samples, so ``signoff`` judges none of these values, and they are compared with its limit here. Row
``gain_f0_mismatch`` is met in every sample.

At 125 C the loop raises the slices' current to hold gm, to about twice its tt value at ss_hot, so the common-mode
loops of the filter are also run in the tuning mode at the 27 C code held at −40 and 125 C (run ``cmfb_held``), and
a 100 us supply ramp with the pins rising with it is run in both modes at −40 and 125 C (run ``powerup``). Each
crossing is then also run at its own temperature. The next table gives the least margin of the V1 and V2 loops over
the three ranges, and the largest distance of the output common mode from 0.9 V 20 to 50 us after the ramp.

================  =================  =================  =====================
Crossing          Tuned CMFB, −40 C  Tuned CMFB, 125 C  Power-up, both modes
================  =================  =================  =====================
ss_hot            66.6 deg           53.0 deg           0.73 mV
ff_cold_low       65.5 deg           56.5 deg           1.79 mV
ss_passives_low   66.7 deg           56.8 deg           0.58 mV
ff_passives_high  65.3 deg           60.0 deg           1.50 mV
ff_hot_low        65.5 deg           56.5 deg           1.79 mV
================  =================  =================  =====================

Every crossing meets ``cmfb_pm_tuned`` (50 deg) and ``powerup_cm`` (20 mV). The least margin, 53.0 deg, is that of
the V2 loop in the 1 MHz range at ss_hot, where the middle tails stand 49 mV into triode at code 13 (failure notes
1.37 and 1.38). Every other crossing keeps at least 56.5 deg, the 250 kHz range at 125 C.

5. Blocks
=========

The ``gm_cell`` deck runs one cell's schematic at 1.38 uA into ib, the current of code 5 at tt, with four slices.
Its figures at each crossing are given in the next table (run ``gm_cell``).

================  =======  ======  ==================  =============================
Crossing          Gm       Droop   Middle tail margin  Least saturation margin
================  =======  ======  ==================  =============================
ss_hot            133 uS   2.6 %   113 mV              87 mV (replica load M16)
ff_cold_low       195 uS   5.8 %   156 mV              40 mV (replica load M16)
ss_passives_low   193 uS   5.8 %   119 mV              59 mV (loads M5, M6)
ff_passives_high  134 uS   2.6 %   153 mV              −31 mV (replica cascode M15)
ff_hot_low        147 uS   3.4 %   158 mV              −29 mV (replica cascode M15)
================  =======  ======  ==================  =============================

At ff and 125 C the replica's cascode M15 is 29 to 31 mV short of saturation, because the load's gate-source voltage
falls with temperature faster than the cascode bias follows it (−211 and −214 mV with the cascode bias diode of
0.5/4, failure note 1.37). The load errors of the ``cmfb`` deck stay within 5.1 % there, so the replica still sets the
loads, and the case is listed in ``signoff/pending``.

At ss_passives_low with the current of code 1, the code picked there, the cell's Gm droops by 13.4 % at ±100 mV
with one slice, against 18.1 % for the slice before the repairs at its own code-1 current (``signoff sim`` of
``gm_cell`` with ``--at ibias``, schematic, at the revision before the redraw, which this run did not repeat).
