=========================
lowbq design review table
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a second
review of the plan followed. The table below holds every fault that was shown with a failing case, with its fix and
the bench or row that now covers it. Rows R1 to R8 come from the first review and row R9 from the second. The
review of the first cut and the review of the revised plan follow in sections 2 and 3.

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

2. Review of the first cut
==========================

The first cut was run case by case with ``signoff sim`` (schematic) against the limits and the plan's targets.
Each case below is repaired at its cause, and the run named in the last column now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - THD in the 1 MHz range over 10 samples reads −42.9 to −38.9 dBc at ff, 1.7 V, −40 C with the passives
       low, and −43.5 to −39.0 dBc at ss, 1.7 V, −40 C with them low. Both pick a low code, so the pair's linear
       range is at its smallest. At tt THD rises from −48.2 dBc at 200 mVpp to −31.7 dBc at 400 mVpp, and the
       single-cell droop at ±100 mV is 20.8 %.
     - serious
     - The pair runs at gm/ID 8.3 (16/4.5 um) on a tail of 9 ib, with Gm still set by the tail current. The droop
       reads 8.0 % at tt (``gm_cell``, schematic). THD reads −57.3 dBc at the worst corner and −55.1 dBc in the
       worst mismatch sample at tt (``signoff run signoff/lowbq.toml``, extracted ``lowbq_gm``), −49.7 dBc in the worst sample at the worst crossing (``make crossings``), and −50.3 dBc at
       300 mVpp and −44.0 dBc at 400 mVpp at tt (hand run of ``thd`` with the amplitude raised, extracted).
     - ``thd_1m``, ``thd_1m_mismatch``, ``make crossings``
   * - F2
     - At ss in the 1 MHz range code 15 gives 1028.8 kHz, so code 14 is picked before any layout capacitance
       lowers f0.
     - serious
     - Each range has its own base count: seven base legs switched in by RNG low give B = 18 in the 250 kHz range
       against B = 11 in the 1 MHz range, with K = 14. The picked codes lie in 2 to 12 at every corner and
       crossing, and f0 after trim in 983.1 to 1003.0 kHz and 247.9 to 249.5 kHz (``signoff run signoff/lowbq.toml``, extracted ``lowbq_gm``, and
       ``make crossings``).
     - ``f0_250k``, ``f0_1m``, the ``trim`` figures at codes 0 and 15, ``make crossings``
   * - F3
     - The CMFB margin is 55.2 deg at ff on the V2 loop and 52.2 deg in the worst of 10 samples at ff, 1.7 V,
       −40 C with the passives low.
     - serious
     - Each Miller unit is 0.6 pF (17 x 17 um). The worst margin reads 68.5 deg at ff in the filter (``signoff run signoff/lowbq.toml``, extracted ``lowbq_gm``),
       67.5 deg for the cell alone (``signoff run signoff/lowbq_gm.toml``), 66.6 deg at the worst crossing and
       66.2 deg in its worst of 10 samples (``make crossings``).
     - ``cmfb_pm_250k``, ``cmfb_pm_1m``, ``gm_cmfb_pm``, ``make crossings``
   * - F4
     - With ``PDK_ROOT`` unset, ``make netlist`` writes netlists in which every device is ``IS MISSING`` and exits
       0, and the failure shows only as a singular matrix in every bench.
     - minor
     - The netlist script stops on an unset ``PDK_ROOT`` or ``PDK``, on a kit path with no xschem library and on
       any missing symbol, and names the variable or the instance and symbol.
     - ``tests/test_netlist.py``
   * - F5
     - The ``offset`` deck's operating point converges only through ngspice's transient fallback, so the offset
       may come from an unsettled state.
     - minor
     - The operating point now converges by gmin stepping in every sample. The deck runs a 60 us transient from
       it and prints the drift as ``vos_settle_uv``, under 0.1 uV in all 20 samples at tt (``signoff sim`` of
       ``offset``, extracted).
     - ``offset``

3. Review of the revised plan
=============================

The revised plan was reviewed once more by reading, against the specification, the locked limits and the first
cut's figures. Its findings are given below with the project's fix.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A droop of 10 % at the lowest code used needs gm/ID near 6.5 and 50 to 55 uA of tail per cell, so 240 to
       290 uA in all, a tail node near 0.13 V at ss, 1.7 V, −40 C and a cell gain near 90.
     - serious
     - The droop target is taken at the typical code. The pair runs at gm/ID 8.3 with 45 uA of tail at 5 uA into
       ib, and L = 4.5 um holds the cell gain at 176 to 200 (``gm_cell``, schematic). The tail keeps 64 mV above
       its saturation voltage at ss with 7 uA into ib. The supply current reads 233.2 uA at tt in the 1 MHz range
       (``signoff run signoff/lowbq.toml``, extracted ``lowbq_gm``).
     - ``thd_1m``, ``thd_1m_mismatch``, ``idd_1m``, ``gain_f0_*``, ``make crossings``
   * - R11
     - A CMFB fault patched into the schematic of the drawn cell alone either fails LVS or changes nothing that a
       bench sees.
     - serious
     - The fault ``cmfb_miller_on_mirror`` patches the schematic generator and the layout script alike, and its
       build draws the cell again, so LVS matches and every instance runs the faulty extraction.
     - the ``[[fault]]`` entries of both configurations
   * - R12
     - A bare cubic model reverses its slope above 1/√(3·k3), so the model loop latches in the amplitude sweep.
     - serious
     - The model is written as Gm·VL·tanh(v/VL), with VL = 1/√(3·k3) from the fitted cubic, so it saturates.
       Its THD rises smoothly from −70.1 dBc at 100 mVpp to −27.6 dBc at 1 Vpp at tt in the 1 MHz range, and at
       400 mVpp it reads −45.5 dBc against −43.3 dBc on the transistors (``make model-records`` on the sign-off run's fits, model
       against extracted lowbq_gm).
     - ``model_f0_250k``, ``model_f0_1m``, ``make model``
   * - R13
     - One base count cannot give +20 % reach at 1 MHz and steps under 5.4 % at the low codes of the 250 kHz range.
     - minor
     - A base count per range, switched by RNG (B = 11 at 1 MHz, 18 at 250 kHz). The largest step is 4.8 % of f0
       in the 1 MHz range and 4.3 % in the 250 kHz range, both from code 0 to code 1 (``make crossings``).
     - ``f0_250k``, ``f0_1m``, the ``trim`` figures at codes 0 and 15
   * - R14
     - The layout plan put the Miller unit's top plate on the output, against the schematic.
     - minor
     - Top plate on ``cmfb`` and bottom plate on the output in the generator and in ``layout/lowbq_gm.tcl``.
     - ``lvs`` of ``signoff/lowbq_gm.toml`` (match)
   * - R15
     - CMFB tails of 4/8 um drawn as series 4/4 units fail LVS.
     - minor
     - The CMFB tails are a matched 4/8 um pair with dummies beside the tail array.
     - ``lvs`` of ``signoff/lowbq_gm.toml`` (match)
   * - R16
     - A DRC slip planted in the layout script stops ``make layout`` itself, which is a crash and not a catch.
     - minor
     - The layout fault ``pair_drain_on_other_output`` wires the drains of one half of the pair to the other
       output. DRC stays clean and LVS fails.
     - the ``[[fault]]`` of ``signoff/lowbq_gm.toml``
   * - R17
     - The crossing ff at 1.7 V and 125 C was missing, and low supply already cost 2.5 deg of CMFB margin at ff.
     - minor
     - Five crossings, with ff at 1.7 V and 125 C, in ``crossings/lowbq_crossings.toml``.
     - ``make crossings``, recorded in ``doc/crossings.rst``
