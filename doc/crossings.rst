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

The figures are from the extracted lowbq_gm in all four instances, with the DAC and the caps from their schematics.
The only exception is the ``gm_cell`` deck, which reads operating points of named devices and is therefore run on
the schematic of lowbq_gm. The trim code is picked at 27 C, so the search at a crossing depends only on its
process, supply and passives. ss_hot picks as ss does, and ff_hot_low as ff_cold_low. The figures below are from
the last run of ``make crossings``, which ``scripts/crossings_table.py`` also writes into ``crossings/results.csv``
for the datasheet.

2. Trim
=======

The DAC sets I_ib = I_unit · (B_rng + code) · K_rng, with B = 11 and K = 14 in the 1 MHz range and B = 18 and
K = 1 in the 250 kHz range, where the unit carries 42 nA. The table below gives the picked code, f0 after trim and
f0 at codes 0 and 15 in the 250 kHz range. The rows tt, ss and ff are from ``signoff sim signoff/lowbq.toml
trim_codes --corner tt,ss,ff --at rng=0,1 --samples 0``, and the crossings from ``make crossings`` (extracted
lowbq_gm, schematic DAC and caps).

================  ====  =========  =========  ==========
Corner            Code  f0 (kHz)   Code 0     Code 15
================  ====  =========  =========  ==========
tt                7     247.9      192.8      303.9
ss                12    249.5      169.4      267.4
ff                3     248.6      220.7      347.3
ss_hot            12    249.5      169.4      267.4
ff_cold_low       3     245.6      218.0      343.6
ss_passives_low   4     248.7      213.0      336.1
ff_passives_high  11    251.6      175.6      276.3
ff_hot_low        3     245.6      218.0      343.6
================  ====  =========  =========  ==========

The same figures for the 1 MHz range, from the same runs, are given in the next table.

================  ====  =========  =========  ==========
Corner            Code  f0 (kHz)   Code 0     Code 15
================  ====  =========  =========  ==========
tt                6     988.6      788.6      1207.4
ss                12    1003.0     695.6      1055.9
ff                2     983.1      899.3      1384.5
ss_hot            12    1003.0     695.6      1055.9
ff_cold_low       3     1018.0     895.6      1379.4
ss_passives_low   3     991.3      873.4      1325.0
ff_passives_high  10    997.7      716.1      1103.2
ff_hot_low        3     1018.0     895.6      1379.4
================  ====  =========  =========  ==========

The largest step between adjacent codes is 4.8 % of f0 in the 1 MHz range and 4.3 % in the 250 kHz range, both
from code 0 to code 1, in the raw files of the same runs. The code stays clear of 0 and 15 under mismatch, as the
next table shows for the corners nearest either end, from ``signoff sim signoff/lowbq.toml trim_codes --corner C
--at rng=R --samples 10`` (extracted lowbq_gm, schematic DAC and caps).

======  ========  =======  ====================
Corner  Range     Code     f0 after trim (kHz)
======  ========  =======  ====================
ss      250 kHz   12, 13   247.3 to 252.9
ff      250 kHz   3, 4     245.6 to 253.8
ss      1 MHz     12       996.7 to 1005.1
ff      1 MHz     2, 3     981.2 to 1018.7
======  ========  =======  ====================

3. Filter
=========

The table below gives the THD at 200 mVpp and 50 kHz in the 1 MHz range, the gain at f0 relative to DC and the
lowest CMFB phase margin of the V1 and V2 loops at codes 0 and 15, each at the crossing's own temperature with the
code picked at 27 C (``make crossings``, extracted lowbq_gm, schematic DAC and caps).

================  =========  ==============  ==============  =============  =============
Crossing          THD (dBc)  Gain, 250 kHz   Gain, 1 MHz     PM, 250 kHz    PM, 1 MHz
================  =========  ==============  ==============  =============  =============
ss_hot            −65.0      −2.91 dB        −2.91 dB        78.6 deg       74.9 deg
ff_cold_low       −52.6      −2.92 dB        −2.84 dB        70.9 deg       66.6 deg
ss_passives_low   −52.8      −2.92 dB        −2.84 dB        72.9 deg       69.9 deg
ff_passives_high  −63.1      −2.92 dB        −2.88 dB        75.6 deg       73.0 deg
ff_hot_low        −58.4      −2.92 dB        −2.87 dB        71.5 deg       68.2 deg
================  =========  ==============  ==============  =============  =============

ff_cold_low has both the lowest THD margin and the lowest phase margin, so the mismatch runs are made there. Its
figures over 10 fixed-seed samples are given in the next table (``make crossings``, extracted lowbq_gm, schematic
DAC and caps).

============================  ==================
Figure                        10 samples
============================  ==================
THD, 1 MHz range              −52.6 to −49.7 dBc
Picked code, 1 MHz range      2 to 3
CMFB phase margin, 250 kHz    69.7 to 81.5 deg
CMFB phase margin, 1 MHz      66.2 to 78.1 deg
============================  ==================

4. Blocks
=========

The block figures of lowbq_gm at ib = 5 uA are given in the table below (``make crossings``, schematic of
lowbq_gm). The droop is the fall of gm at ±100 mV differential input, Vds − Vdsat is the smallest over the cell's
devices, and the phase margin is the lower one of the cell's two CMFB cases.

================  =======  =========  ====  ================  ========
Crossing          gm (uS)  Droop (%)  Gain  Vds − Vdsat (mV)  PM (deg)
================  =======  =========  ====  ================  ========
ss_hot            149.1    4.6        173   77.6              77.7
ff_cold_low       228.6    13.0       197   105.9             70.3
ss_passives_low   225.4    12.7       200   104.3             73.2
ff_passives_high  151.7    4.8        176   112.5             76.2
ff_hot_low        151.7    4.8        165   112.5             71.3
================  =======  =========  ====  ================  ========

The DAC's output current at codes 0 and 15 of each range, the unit current in the 250 kHz range, the off-leg
leakage at code 0 in LSB of that range and the fan-out headroom are given in the next table (``make crossings``,
schematic of lowbq_dac).

================  ==================  ================  =========  ==========  =============
Crossing          250 kHz, 0/15 (uA)  1 MHz, 0/15 (uA)  Unit (nA)  Leak (LSB)  Headroom (mV)
================  ==================  ================  =========  ==========  =============
ss_hot            0.430 / 0.782       3.54 / 8.29       43.4       0.0009      363
ff_cold_low       0.431 / 0.783       3.53 / 8.28       43.5       < 0.0001    511
ss_passives_low   0.425 / 0.773       3.51 / 8.22       43.1       < 0.0001    517
ff_passives_high  0.440 / 0.798       3.58 / 8.38       43.9       0.0025      551
ff_hot_low        0.435 / 0.789       3.56 / 8.33       43.5       0.0024      353
================  ==================  ================  =========  ==========  =============

5. Margins
==========

Every crossing meets the limits of the specification. The worst figure against each limit is given in the table
below, from the runs above.

==================  ================  ==================  ==============================
Quantity            Limit             Worst               Where
==================  ================  ==================  ==============================
f0 after trim       ±4 %              −1.8 % and +1.8 %   ff_cold_low, ff_hot_low
THD, 1 MHz range    −40 dBc           −49.7 dBc           ff_cold_low, mismatch sample 8
Gain at f0          −3.6 to −2.4 dB   −2.92 to −2.84 dB   all crossings
CMFB phase margin   50 deg            66.2 deg            ff_cold_low, 1 MHz, mismatch
==================  ================  ==================  ==============================

The gm droop of lowbq_gm reaches 13.0 % at ff_cold_low and 12.7 % at ss_passives_low, against a design target of
10 %, which is not a limit of the specification. THD keeps more than 9 dB to its limit at both.
