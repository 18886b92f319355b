=========================
lowbq design review table
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a second
review of the plan followed. The table below holds every fault that was shown with a failing case, with its fix and
the bench or row that now covers it. Rows R1 to R8 come from the first review and row R9 from the second.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Three cell outputs load V1 against one at V2. With cell gain Gm·Rout of 50 the gain at f0 is −3.5 dB, and
       −3.6 dB once gm/ID falls at ff and 125 C. The 1 pF differential output load added to C2 alone moves it to
       −3.7 dB at every corner.
     - serious
     - Cascoded loads give a cell gain of 159 to 178 at ff and 125 C (``gm_cell`` bench by ``signoff sim``, schematic). The plan balanced the output load with a MIM
       unit from each side of V1 to vss, but the cells' own capacitance on V1 already outweighs it, so the unit
       sits on each output node instead and the effective C2/C1 stays 2.
     - ``gain_f0_250k``, ``gain_f0_1m`` at every corner, ``gain_f0_mismatch``
   * - R2
     - With 20 base legs the trim reach at ss, 27 C, 1 MHz is ×0.81 to ×1.15 because f0 grows as I\ :sup:`0.63`.
       Code 15 then reaches only 950 to 1000 kHz against the 960 kHz limit.
     - serious
     - Base count B chosen from the simulated f0 against tail current. The trim bench prints f0 at codes 0 and 15.
     - ``f0_250k``, ``f0_1m`` at ss and ff, and the ``trim`` figures ``f0_code0_khz`` and ``f0_code15_khz``
   * - R3
     - With a fixed reference current gm moves by +22 % at −40 C and −20 % at 125 C. At ss and −40 C the nominal
       10·f0 tone sits at 8.2·f0, so a rejection floor of 36 dB keeps only 0.4 dB.
     - serious
     - Drift is reported. The function row takes a window of 34 to 48 dB around the 40 dB of a second-order
       response.
     - ``function`` at ss and ff, ``f0_drift_250k``, ``f0_drift_1m``
   * - R4
     - The floating C1 is invisible in common mode, so the V1 loops see a fraction of the V2 load and cross over
       far higher, with 10 to 14 degrees of margin.
     - serious
     - CMFB compensation from the load-gate node by Miller capacitors to the outputs, and a DDA of low gm. V1 and
       V2 are separate stability cases at codes 0 and 15 of both ranges. V1 keeps 77 to 83 degrees without the
       balancing capacitors (``signoff run``, schematic).
     - ``cmfb_pm_250k``, ``cmfb_pm_1m``, both loops printed
   * - R5
     - A range bank stuck at 250 kHz leaves the 10 MHz tone 64 dB down, so a one-sided rejection limit of 36 dB
       passes a failed range switch.
     - serious
     - A two-sided window of 34 to 48 dB. A stuck range reads 16 dB or 64 dB.
     - ``function_tt``, ``function``
   * - R6
     - A loop bench that rebuilds the top level in its own deck never sees a slip in the real top, such as a
       damping cell sensing V2.
     - serious
     - The top level is ``lowbq_core``, which brings out V1 and the sense nets, under a thin wrapper ``lowbq``
       that ties them. Every bench uses the same core.
     - the ``cmfb`` deck instantiates ``lowbq_core``
   * - R7
     - A 20 % single-cell gm droop at ±100 mV gives about −49 dBc, and an offset between the input and feedback
       cells adds HD2 of 1 % per 10 mV. A 10 um² pair gives about −42 dBc at two sigma.
     - minor
     - Droop of at most 10 % at ±100 mV, and a pair of at least 15 um² for an offset sigma under 2 mV.
     - ``thd_1m``, ``thd_1m_mismatch``
   * - R8
     - C2 is 17.7 pF at the low capacitor corner, not 20 pF, so the thermal noise budget rested on the wrong
       capacitance.
     - minor
     - Budget restated with C2 at the low corner. The worst noise reads 58 uVrms, at ff and 125 C (``signoff run``,
       schematic).
     - ``noise_250k``, ``noise_1m`` at ff
   * - R9
     - TRIM is static, so a user who stores one code and switches only RNG can leave the other range out of
       limits. With B = 16 and an untrimmed f0 16 % high, code 3 is best at 1 MHz, and the same code gives 238 kHz
       in the 250 kHz range.
     - serious
     - Each range has its own trim code, picked at 27 C, and the code must be loaded whenever RNG changes. The
       ``func`` bench powers up with the other range's code and loads the new code together with RNG.
     - ``trim`` per range, ``function_tt``, ``function``
