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

4. Review of the release
========================

The first release was run case by case on its extracted cell, with the DAC and the capacitors from their
schematics. The transconductor was then rebuilt as four slices, and each case below is repaired at its cause. The
figures of the last two columns are from ``signoff run signoff/lowbq.toml`` on the schematics of the sliced
revision unless the row names another run. Sections 1 to 3 describe the first release, whose cell, DAC law and
Miller compensation these cases replace.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The three CMFB loops on V1 fight under mismatch. At tt, 1 MHz, code 6, the loads of the input, damping and
       feedback cells, nominally 23.5 uA a side, carried 0.13 to 70.7 uA over six seeds, and at ss, 1.7 V, −40 C
       one load sat in triode at 93 uA while another carried 0.7 nA. The ``cmfb`` bench opened the loops on a
       circuit without mismatch and never saw it.
     - serious
     - ``lowbq_core`` ties the ``cmfb`` ports of the three V1 cells and only the input cell senses V1. The
       ``cmfb`` bench prints the load error of every enabled slice on each side of each cell with 10 samples at
       every corner, in all three ranges and at codes 0 and 15. The worst is −15.1 % and +14.6 %, both at ss in the
       1 MHz range.
     - ``load_current``, ``cmfb_pm_*``
   * - V2
     - THD in the 250 kHz range was −27.5 dBc at 200 mVpp and 50 kHz, because the cells ran there at a tenth of
       the 1 MHz current, with the pair at gm/ID 16 to 21.
     - serious
     - Four slices at one bias point, one enabled at 250 kHz, two at 500 kHz and four at 1 MHz, each degenerated
       by res_high_po between split half tails. THD reads −48.2, −54.8 and −43.6 dBc at tt, ss and ff in the
       250 kHz range, and −48.1 dBc at worst in the 500 kHz range. The −46 dBc target is missed at ff in the
       250 kHz range and stays open.
     - ``thd_250k``, ``thd_500k``, ``thd_stretch_all``
   * - V3
     - The output common mode followed VDD (−1.8 dB at 1 MHz in the 1 MHz range), because the Miller capacitors
       held the load gates to the outputs above the loop's bandwidth.
     - serious
     - The Miller capacitors are gone. Each loop's lead capacitor returns through a load unit's diode to vdd, and
       the loads of slices 1 to 3 take a replica diode's voltage, so every load gate follows vdd. The common mode
       rejects VDD by at least 36.2 dB and the differential output by at least 67.9 dB over 10 samples at every
       corner, at 100 kHz and 1 MHz in all three ranges (``psrr`` bench).
     - ``psrr_dm``, ``psrr_cm``
   * - V4
     - The tail sat 59 mV above saturation at ss, 1.7 V, −40 C, code 12, so inputs 60 mV below 0.9 V put it in
       triode.
     - serious
     - Each half tail is eight 4/4 units beside a pair of 8/4.5 um. At ss, 1.7 V, −40 C, with the current of code
       15 (9.17 uA into ib) and 0.9 V inputs, the tail has 121.9 mV above saturation, and the worst device of
       the cell, a DDA tail, has 54.4 mV (``signoff sim`` of ``gm_cell``, schematic).
     - ``gm_cell`` (``tail_margin_mv``, ``sat_min_mv``)
   * - V5
     - The supply current was stated at tt only, while ss drew 306 uA at its trimmed code.
     - minor
     - A reported row gives the supply current at the trimmed code at every corner, 244.2, 365.1 and 172.8 uA at
       tt, ss and ff in the 1 MHz range. Only tt carries the specification's limit.
     - ``idd_1m``, ``idd_corners``
   * - V6
     - The metal3 trunks put outp beside the tail trunk and outn beside the ``cmfb`` trunk, so ``cmfb`` coupled
       38.8 fF to outn against 26.8 fF to outp.
     - minor
     - Open. The redraw of ``lowbq_gm`` for the slices mirrors the outp and outn trunks about the ``cmfb`` trunk.
       Until then every figure is from the schematic.
     - ``signoff/pending`` (``layout_lowbq_gm``)

5. Review of the sliced plan
============================

The plan for the sliced transconductor, the 500 kHz range and the tuning mode was reviewed as in section 1. Its
findings and the project's fix follow. The failing cases are the reviewers' estimates from the plan and from
the first release's extracted runs, and the last two columns name the runs of this revision. Rows whose fix belongs to the tuning mode or to the drawn blocks stay open
until those are built, and ``signoff/pending`` lists them.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - One slice at the 1 MHz slice current gives about −46 dBc at 50 kHz in the 250 kHz range at tt, and the cold,
       low-supply crossing with mismatch could take it to about −38 dBc. More overdrive is not available within the
       tail's headroom.
     - serious
     - res_high_po between split half tails (no DC drop, gm·R/2 near 0.4), a wider tail unit, and the headroom
       target stated at 0.9 V inputs. THD in the 250 kHz range reads −43.6 dBc at worst (ff), and the tail keeps
       121.9 mV (case V4). The crossings with mismatch are not yet rerun on the sliced cell.
     - ``thd_250k``, ``thd_500k``, ``make crossings`` (open)
   * - R19
     - Common-mode rejection of VDD needs the load gates referred to VDD, and without the Miller capacitors V1,
       with three cells' loads, crosses over about 3.5 times higher than V2.
     - serious
     - Compensation returned to VDD through a load unit's diode, fixed loads from a replica, and one sensing
       amplifier on V1 with four grounded MIM units a side, so both loops cross over alike. The CMFB margin reads
       60.0 deg at worst in the filter and 61.3 deg for the cell alone loaded as at V1 and V2 (``signoff run
       signoff/lowbq_gm.toml``, schematic).
     - ``cmfb_pm_*``, ``gm_cmfb_pm``, ``psrr_dm``, ``psrr_cm``
   * - R20
     - In the tuning mode untrimmed f0 spreads about −20 % at ss and +28 % at ff, and a reach of +20 % ends near
       −4 % at ss.
     - serious
     - Open with the tuning mode. The fixed-reference mode uses codes 1 to 13 at the sign-off corners, so codes 0,
       14 and 15 are left for the tuned spread.
     - ``f0_tuned_250k``, ``f0_tuned_1m`` (open)
   * - R21
     - The tuning loop has a second stable state past the current that the master's loads can supply.
     - serious
     - Open with the tuning mode: a clamp of the master tail, the loop capacitor held while ``tune`` is low, and a
       ``func`` run that powers up with ``tune`` high and changes ``tune``.
     - ``function_tuned`` (open)
   * - R22
     - The tuned drift target of ±4 % is out of reach, because res_high_po alone moves f0 by +2.9 % and −5.8 %.
     - serious
     - Open with the tuning mode, with the target restated as +3 % to −6 %.
     - ``f0_drift_tuned_250k``, ``f0_drift_tuned_1m`` (open)
   * - R23
     - The tuning block needs about 35 uA, so the tuning mode would take about 265 uA at tt.
     - minor
     - Open with the tuning mode. The fixed-reference mode now takes 244.2 uA at tt, so the tuning block must stay
       near 35 uA to meet the target of 280 uA.
     - ``idd_1m`` now, the tuned supply row later (open)
   * - R24
     - No bench printed the margin of the master's own CMFB loop.
     - minor
     - Open with the tuning mode: the ``tune`` deck prints it.
     - ``tune_pm`` (open)
   * - R25
     - The MIM array with balance and dummy units is about 70 units at a 21 um pitch, about 0.03 mm².
     - minor
     - Open with the drawn capacitor array.
     - the datasheet's area table (open)

6. Slice repairs
================

The sliced revision missed the 250 kHz THD row at two crossings, tracked 2.5 to 3 % below 1 : 2 : 4 at one code, and
had lost 1.3 to 2.9 dB of its noise. The repairs pull against each other and against the supply row, so their budget
was set first, and the changed slice was reviewed as in section 1.

6.1 Budget
----------

The table gives each quantity of the slice's budget before the repairs (the revision before them, run here with
``signoff sim``) and after them (``signoff run signoff/lowbq.toml`` of this revision, or the run named). Every figure
is from the schematics.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Before
     - After
     - Run
   * - Current per slice side at tt, 1 MHz range (the trimmed code)
     - 5.42 uA (code 6)
     - 5.00 uA (code 5)
     - ``trim``
   * - Droop of Gm at ±100 mV, 250 kHz range, ss_passives_low, at the current of the code picked there (code 1)
     - 18.1 % at 3.33 uA a side
     - DROOP_AFTER
     - ``gm_cell`` at the crossing, with ``--at ibias``
   * - C1 and C2
     - 6.52 pF and 16.3 pF floating, four MIM units a side on V1 and one on each output
     - unchanged
     - ``lowbq_caps``
   * - Noise at tt, 250 / 500 kHz / 1 MHz
     - 60.1 / 57.9 / 57.6 uVrms
     - 59.1 / 56.6 / 55.3 uVrms
     - ``noise``
   * - Shares of the noise power at tt, 250 kHz range: pairs, loads, tails, degeneration
     - 36, 30, 23, 11 %
     - 43, 34, 11, 12 %
     - ``noise``
   * - Exponent of f0 against the tail current, codes 0 to 15, tt / ss / ff
     - about 0.39
     - 0.36 / 0.35 / 0.38
     - ``trim`` (f0 at codes 0 and 15)
   * - DAC law, reach and largest step
     - (iref/24)(7 + code), codes 1 to 13 used, 6.3 to 6.7 % from code 0 to 1
     - the same law, codes 1 to 13 used, 6.1 % from code 0 to 1 at ff; f0 reach 173.8 to 370.6 kHz at codes 0 and 15
     - ``trim``
   * - Supply current at tt, 1 MHz range
     - 244.2 uA
     - 231.0 uA
     - ``idd``
   * - Tail above saturation at ss, 1.7 V, −40 C, code 15, inputs at 0.9 V
     - 121.9 mV
     - 60.3 mV (middle tail), 90.5 mV (half tails)
     - ``gm_cell`` at 2.28 uA, and an operating point
   * - 1 MHz range at the 250 kHz code against four times its f0, tt / ss / ff
     - −2.49 / −1.81 / −2.90 %
     - −0.21 / +0.71 / −0.52 %
     - ``trim``
   * - THD, 250 kHz range, ss_passives_low / ff_cold_low
     - −38.7 / −39.0 dBc
     - −41.7 / −42.0 dBc
     - ``make crossings``
   * - CMFB margin, worst
     - 60.0 deg
     - 56.8 deg (ss, 1 MHz)
     - ``cmfb``

The repairs are these. Every slice stays biased in every range and its drain current is steered to the outputs or
to vdd, so the input capacitance no longer follows the range. A lead across the sources and a shorter pair offset the
excess phase. The tail is split into a middle tail of ib under the two halves of the degeneration and a half tail of
ib/2 on each source, so half the tail current is common mode and the tails' share of the noise halves. Each cell
takes a quarter of its bias current from the DAC, which pays for most of the change in supply current. The noise at
tt no longer rises, and the supply stays within 240 uA. Three targets are missed and listed in ``signoff/pending``
with their best figures: noise of 50 uVrms at tt, the CMFB margin of 60 deg (56.8 deg), and the tail headroom of
75 mV at ss and code 15 (60.3 mV on the middle tail).

6.2 Review of the changed slice
-------------------------------

The changed slice was reviewed twice as in section 1, each time by one reviewer with the specification, the plan
and a note of the change, working concrete cases by hand and with ``signoff sim`` and decks of their own on the
schematics. Rows R26 to R30 come from the first review, of a slice with one tail and 2/8 loads, and rows R31 to R37
from the second, of the slice as built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R26
     - The 2/8 loads put four times the gate area on ``cmfb`` and ``load_bias``. The V2 loop kept 12 to 29 deg, and at
       ss in the 1 MHz range the output common mode swung from 0.52 to 1.39 V while ``reject_db`` still passed.
     - serious
     - Loads and the compensation reference back to 2/2 (failure note 1.21). The worst margin is 56.8 deg, and the
       overload row, which failed at 494 mV on the 2/8 loads, reads 1.4 mV.
     - ``cmfb_pm_*``, ``overload_recovery``
   * - R27
     - One tail per slice kept 35 to 46 mV above saturation at ss and code 15, and its output conductance made the
       V2 loop read a negative gain at DC.
     - serious
     - The split tail of failure note 1.22, with half the tail current through the resistor halves.
     - ``cmfb_pm_1m``, ``gm_cell``
   * - R28
     - ``cmfb.sp`` read a device that no longer exists, and ``gm_cmfb.sp`` drove the cells at 3.6 times the currents
       of codes 0 and 15.
     - serious
     - Both decks corrected (failure note 2.16).
     - ``cmfb_pm_*``, ``load_current``, ``gm_cmfb_pm``
   * - R29
     - The tail fault no longer applied, and ``gm_cell.sp`` and ``dac_cell.sp`` still had the old tail and diode.
     - minor
     - The fault is replanted on the half tails and caught by ``f0_1m``. Both decks follow the new slice.
     - the ``half_tail_units`` fault
   * - R30
     - THD in the 250 kHz range at ss_passives_low was −41.0 dBc, 0.5 dB inside the row in four samples.
     - minor
     - Rerun on the slice as built (failure note 1.26). One sample of ten misses, at −39.0 dBc, and is listed.
     - ``make crossings``
   * - R31
     - Only the input cell's amplifier senses V1, but the damping and feedback cells' amplifiers still drive
       ``cmfb1`` with their offsets. V1's common mode spreads with σ 16.4 mV at ss, against 2.6 mV for V2, and a
       sample at 0.881 V leaves the damping cell's middle tail 44 mV above saturation.
     - minor
     - Not changed in this revision. Switching those two amplifiers off needs a port of ``lowbq_gm``, which the
       redraw adds. Listed with the tail headroom target.
     - ``signoff/pending``
   * - R32
     - The replica's cascode leaves saturation at ff, 1.9 V, 125 C (43 mV against a Vdsat of 199 mV), and the
       hot crossings show it in ``gm_cell``. The revision before the repairs shows the same.
     - minor
     - The replica still sets the loads, −19.1 % at worst with mismatch against ±30 %. Listed, with the cascode
       bias to be made to track temperature.
     - ``load_current``, ``signoff/pending``
   * - R33
     - The step from code 0 to code 1 is 6.1 % at ff against the plan's 5.4 %, and a mismatch sample at ff can pick
       code 0.
     - minor
     - The f0 rows hold at ±4 %. With four binary bits a larger base cuts the reach that ss needs, so the step is
       listed against its target.
     - ``f0_250k``, ``f0_1m``, ``signoff/pending``
   * - R34
     - Noise misses the plan's 50 uVrms at tt and 65 uVrms at ff, and the half tails still carry about a fifth of
       the noise at ss.
     - minor
     - Listed. Less current in the half tails would cost the middle tail's headroom of R31.
     - ``noise_*``, ``signoff/pending``
   * - R35
     - The output offset in the 250 kHz range reaches ±27 mV at 3 sigma at code 8, against the plan's 20 mV.
     - minor
     - Reported, not a row. The ``offset`` deck reads −18.0 to +16.4 mV over both ranges at its own code.
     - ``offset``
   * - R36
     - The V2 loop's margin misses 60 deg, and with mismatch reaches 53.6 deg at ss in the 1 MHz range, which no
       locked row runs.
     - minor
     - Listed against the 60 deg target. The crossing run with ten samples at ss_hot reads 51.4 deg at worst.
     - ``cmfb_pm_target``, ``make crossings``
   * - R37
     - The note gave code 13 at ss in every range (the 1 MHz range picks 12), the middle tail's margin as 54 mV
       (it is 60.3 mV), and the fault's comment the old unit count.
     - minor
     - Corrected here and in ``signoff/lowbq.toml``.
     - none

6.3 Cases of the repairs
------------------------

Each case that the repairs were made for is given below with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R38
     - THD in the 250 kHz range read −38.7 dBc at ss_passives_low and −39.0 dBc at ff_cold_low (code 1), all of it
       HD3 from the cell's own cubic term at the lowest current that the trim picks.
     - serious
     - The split tail and the 5/3.3 pair give more current for the same Gm, and the cell's droop at ±100 mV at that
       current falls from 18.1 to 13.4 % (``gm_cell``). The crossings read −41.7 and −42.0 dBc. One mismatch sample
       of ten at ss_passives_low reads −39.0 dBc and is listed (failure note 1.26).
     - ``thd_250k``, ``make crossings``
   * - R39
     - At the code picked in the 250 kHz range the 1 MHz range ran 2.5 to 2.9 % below four times its f0, from the
       gate capacitance of the enabled pairs and the excess phase at 1 MHz (failure note 1.18).
     - serious
     - Steered slices, a lead across the sources and a shorter pair. The project's rows hold both ranges within
       ±1 % of 1 : 2 : 4 at every corner, at +0.71 % worst, and ``func`` switches RNG with TRIM static.
     - ``one_code_500k``, ``one_code_1m``, ``function``, ``function_tt``
   * - R40
     - The README said that res_high_po makes no noise, while the degeneration carried 11 to 13 % of the noise power,
       and the slicing had raised the noise at tt to 60.1 and 57.6 uVrms.
     - serious
     - The ``noise`` bench prints each group's share and the datasheet tabulates it. Noise at tt reads 59.1, 56.6
       and 55.3 uVrms, lower in every range. The 50 uVrms target is listed.
     - ``noise_*``, the datasheet's noise section
   * - R41
     - The supply current at tt in the 1 MHz range was 244.2 uA against the plan's 240 uA.
     - minor
     - Each cell takes a quarter of its bias from the DAC, and the supply reads 231.0 uA although the lower ranges
       now draw the same current as the 1 MHz range.
     - ``idd_1m``

7. Redraw of lowbq_gm
=====================

The sliced cell was drawn again by ``layout/lowbq_gm.tcl``, and the filter now runs all four instances from its
extraction. The parasitic cases met on the way are failure notes 1.27 to 1.29. The script was then reviewed against
the arrangement of the architecture's section 9 and the capacitance of each differential pair of nets in the
extracted netlist, and ``scripts/merge_units.py`` against the kit's mismatch model. The findings are given in the
table below, with the extracted figures of the revision as built.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 32 10

   * - No.
     - Finding
     - Class
     - Fix or reason
     - Covered by
   * - R42
     - The degeneration resistors stood p then n under every slice, so an x gradient gave every slice the same sign
       of R1 against R2, and the resistor row was not centred on the pair rows.
     - serious
     - Each side is two halves of 6.75 um in series, in the schematic too, placed ABBA under the slice's quad. The
       two extra heads make up the 1.5 um taken off the body. The row starts at the pair rows' left edge and is
       narrower, so it is not centred on them.
     - ``lvs``
   * - R43
     - A track ran from its trunk to its own last contact, so a mirrored pair of nets had tracks of unequal length:
       load_p3 against load_n3 read 50.0 against 68.6 fF, and each source_p 5 to 10 % above its source_n.
     - serious
     - The two nets of every differential pair run to the same end. load_p3 against load_n3 now read 63.5 against
       68.9 fF, and the sources of slices 1 to 3 match within 5 % to vss.
     - ``psrr_dm``
   * - R44
     - The outer neighbours of mirrored track sets differ, for example load_n3 beside replica_drain (20.7 fF) and
       load_p3 beside load_bias (6.9 fF), and cmfb beside one source in the resistor row.
     - minor
     - Outputs, inputs and sense inputs lie between grounded shields and their tracks are mirrored. Left: load_n3
       beside replica_drain (20.7 fF) against load_p3 beside load_bias (9.1 fF), and cmfb at 3.3 fF to source_n0
       against 0.3 fF to source_p0. The differential supply rejection is listed.
     - ``psrr_dm``
   * - R45
     - senp and senn read 12.1 and 14.9 fF, because the senn unit sat further from the trunk.
     - minor
     - Fixed by the rule of R43: 15.8 and 15.2 fF.
     - ``cmfb_pm_*``
   * - R46
     - outp and outn read 78.0 and 80.7 fF, and the drain nets reaching them 50.3 and 43.9 fF in all.
     - minor
     - 82.1 and 83.1 fF after R43. The drain nets' remaining spread comes from their risers' distance to the dump
       row.
     - ``psrr_dm``
   * - R47
     - Slice 0's quad sits 2.2 um off the centre of the pair rows, and the diode row 2.3 um off the tail rows.
     - minor
     - Four compact quads and the replica pair cannot put one quad at the exact centre. Each quad is common-centroid
       for its own pair, which sets the offset. Left.
     - ``offset``
   * - R48
     - The layout drew each pair device as two units of 2.5 um while the schematic gave one of 5 um, and the two
       differ by 1.5 % in gm/ID.
     - minor
     - The schematic gives two units of 2.5/3.3, as drawn.
     - ``lvs``
   * - R49
     - A comment said that port trunks run on to the top edge, and a variable for that edge was unused.
     - minor
     - Comment corrected and the variable removed.
     - none
   * - R50
     - ``merge_units.py`` writes the mean junction area of a group, which is exact only when every unit of it has
       the same area and perimeter, and it swaps ad and as but not nrd and nrs. Folding is otherwise exact for
       nominal runs, and one draw at sigma/sqrt(N) is the distribution of the mean of N units to first order.
     - minor
     - Every folded group has equal junction values except M48, whose drain, source and body are one net. Left.
     - ``lvs``, ``pex``

8. Tuning loop
==============

``lowbq_tune`` was built to the architecture's section 5, with the changes below, each made where a simulation of
the plan's form missed a row. The figures are from ``signoff sim`` runs at tt, ss and ff on the schematic of
``lowbq_tune`` and the extracted ``lowbq_gm``, and the failure notes give the runs in full.

.. list-table::
   :header-rows: 1
   :widths: 6 44 40 10

   * - No.
     - Change from the plan
     - Reason
     - Note
   * - T1
     - The code sets the master's comparison current, 16 + code legs against the 22 that make up most of I0,
       and with tune high the DAC holds its legs at code 8. ``lowbq_tune`` gains the pins ``trim0`` to ``trim3`` and ``lowbq_dac`` gains ``tune``, so the port
       lists of the architecture's section 2 grow by those pins.
     - Through the DAC the code reaches −20 to +22 % of f0, and the tuned spread at code 8 is −17 to +35 %. The
       architecture's section 5 allows the code on the comparison current, which needs the code in the block.
     - 1.31
   * - T2
     - Ra is two chains of 17 res_high_po segments of 0.5 um about ``vcm``, not one body.
     - The heads drift a quarter as much as the body, which takes Ra's part of the tuned drift from +2.8/−5.6 % to
       about +1.3/−2.8 %. ``vcm`` carries the difference of the two I0 mirrors, a few tens of nA.
     - 1.34
   * - T3
     - I0 and the comparison legs follow a reference made of a fixed share from iref and a share of the master's
       current, and I0 has a further fixed share of about 6 %.
     - They hold the master's compression at ΔV over temperature and cancel what is left of it, which took the
       tuned drift within +3/−6 % at every corner.
     - 1.34
   * - T4
     - Every mirror branch stops at three times its nominal current, not twice, and the legs' share at 1.5 times.
     - ss at 125 C needs about 2.5 times the nominal master current. The runaway of DR21 is still bounded, at
       about 30 uA of ibias.
     - 1.36
   * - T5
     - A start-up detector holds ``ctl`` at the reference's gate voltage while the master's diode carries no current.
     - From an empty loop capacitor the servo needed 28 to 34 us after power-up against 20 us. The hold of DR21
       covers only the change of ``tune``.
     - 1.35
   * - T6
     - The master's CMFB is compensated by Miller capacitors, and the DDA and cascode bias run from the reference.
     - The master's outputs carry no filter capacitor, and the DDA must hold them while the master is off.
     - 1.32
   * - T7
     - ``tune`` is a command bench that copies the netlist of ``lowbq_tune`` and opens each loop in the copy.
     - A deck cannot move one device's pin off an internal net, and neither side of either break is high in
       impedance against the other, so each loop gain is read by Middlebrook's two injections.
     - none
   * - T8
     - ``ibias`` is 6.4 times the master's diode current, 7.6 uA at tt and code 7, not 10 uA.
     - With the DAC held at code 8 the slaves run at the master's current only at that ratio, and the tt corner
       reaches its f0 at a master current below the one that code 8 gives in the fixed-reference mode.
     - none
   * - T9
     - M12 of ``lowbq_gm`` is 0.5/2, not 0.5/4; the replica pair's halves take ``inp`` and ``inn``, not ``vcm``.
     - At ss, 125 C the loop doubles the slices' current: cascodes left saturation, triode tails coupled the V1 and
       V2 loops.
     - 1.37
   * - T10
     - R2 of ``lowbq_gm`` is 27.2 um, not 34, and M48 2500 um², not 2000.
     - At ss, 125 C the V2 loop crossed over past its phase peak, keeping 49.4 deg by its return ratio.
     - 1.38
