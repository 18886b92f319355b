# lowbq

lowbq is a fully differential gm-C second-order Butterworth low-pass filter on SKY130. It is the anti-alias stage
ahead of a telemetry ADC, with a corner frequency of 250 kHz, 500 kHz or 1 MHz selected by pins RNG and RNG1 and a
4-bit static trim TRIM[3:0]. Its headline figure is low integrated output noise in every range. It runs from 1.7 to
1.9 V over −40 to 125 C, with input and output common mode at 0.9 V.

## 1. Design

Four identical transconductors form a two-integrator loop around floating MIM capacitors C1 and C2 = 2·C1.
A sign change is a crossed pair of wires.

```
                 +------------ G_damp (-) ------------+
                 |                                    |
  INP/INN --[ G_in (+) ]--+-- V1 (C1) --[ G_int (+) ]--+-- V2 (C2) --+-- OUTP/OUTN
                          |                                          |
                          +------------- G_fb (-) -------------------+

  f0 = Gm / (2 pi sqrt(C1 C2)),   Q = sqrt(C1/C2) = 0.707,   H(0) = 1
```

Each transconductor is four identical slices, and the range sets how many of them are enabled. Every slice runs at
the same bias point in every range, so f0 scales with the slice count and the linearity of the 1 MHz range holds in
the lower two. The pins select the range as given in the next table.

| RNG | RNG1 | Range | Slices enabled |
|---|---|---|---|
| 0 | 0 | 250 kHz | 1 |
| 0 | 1 | 500 kHz | 2 |
| 1 | either | 1 MHz | 4 |

A slice is an nfet_01v8_lvt pair (8/4.5 um) with a half tail on each side and a res_high_po resistor of about
15 kOhm between the two sources. The resistor carries no DC current, and with gm·R/2 near 0.4 the tail current still
sets Gm while the pair's linear range widens (a slice's Gm is 39.3 uS at 5 uA into ib at tt, `signoff sim` of
`gm_cell`, schematic). The loads are cascoded pfet_01v8_lvt units. Slice 0 takes its load
gates from the common-mode loop, and slices 1 to 3 from a replica of one whole side of a slice, so the loop gain is
the same in every range.

The trim acts on the bias current alone. The DAC `lowbq_dac` feeds each cell

    I_ib = (iref / 24) · (7 + code)

from the 10 uA reference, with one law for every range. A slice's Gm follows ib only as about ib^0.39, because of
the degeneration (hand runs of `trim`, schematic), so the base of 7 legs gives the reach that the corners need. The DAC also decodes RNG and RNG1 into
the slice enables `en1` (RNG or RNG1) and `en2` (RNG).

Each cell has a DDA common-mode loop. The three cells on V1 share one `cmfb` node, and only the input cell senses
V1, so their three amplifiers act as one loop on three cells' loads. The second cell keeps its own loop on V2. The
lead capacitor of each loop (a pfet_01v8 of 2000 um² in accumulation, about 15 pF by its area) returns through a load unit's diode to vdd,
so the load gates follow the supply above the loop's bandwidth and the output common mode rejects it. The same
diode holds the capacitor near its working point at power-up, and the common mode of every range settles within
5 us (hand runs, schematic).

The blocks are listed in the table below.

| Block | View | Ports |
|---|---|---|
| `lowbq_gm` | xschem, `xschem/lowbq_gm.sch` with `xschem/lowbq_gm_slice.sch` | `inp inn outp outn senp senn vcm cmfb ib en1 en2 vdd vss` |
| `lowbq_dac` | xschem, `xschem/lowbq_dac.sch` | `iref rng rng1 trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 en1 en2 vdd vss` |
| `lowbq_caps` | xschem, `xschem/lowbq_caps.sch` | `c1p c1n c2p c2n vss` |
| `lowbq_core` | hand-written SPICE, `spice/lowbq_core.spice` | `inp inn outp outn v1p v1n s1p s1n s2p s2n vcm iref rng rng1 trim0 trim1 trim2 trim3 vdd vss` |
| `lowbq` | hand-written SPICE, `spice/lowbq.spice` | `inp inn outp outn vcm iref rng rng1 trim0 trim1 trim2 trim3 vdd vss` |
| `lowbq_wires` | hand-written SPICE, `spice/lowbq_wires.spice` | `v1p v1n outp outn ib1 ib2 ib3 ib4 vcm inp inn vss` |
| `lowbq_gm` model | Verilog-A, `model/lowbq_gm.va` | `inp inn outp outn vcm vss` |
| `lowbq_model` | hand-written SPICE, `model/lowbq_model.spice` | `inp inn outp outn vcm vss` |

The schematics of `lowbq_gm` and `lowbq_caps` are drawn by hand in xschem with wires, with the reason for each size
beside its device. `lowbq_dac.sch` is typed out by `xschem/make_lowbq_dac.py`, which holds its sizes.
`make schematic-png` draws `doc/lowbq_gm_schematic.png` and `doc/lowbq_gm_slice_schematic.png`.

![lowbq_gm schematic](doc/lowbq_gm_schematic.png)

No block of this revision is drawn. `layout/lowbq_gm.tcl` still draws the unsliced cell of the first release, so
`make layout` and `make extract` stop with a message, and every figure below is from the schematics.

One trim code can serve every range. The trim search picks codes 5, 5 and 6 at tt, 12, 12 and 13 at ss, and 1, 1
and 2 at ff for 250 kHz, 500 kHz and 1 MHz. The code picked in the 250 kHz range holds all three ranges inside
their f0 limits at every sign-off corner, while the code picked in the 1 MHz range puts the 250 kHz range above its
limit at tt and ff (datasheet, section on trim). A code shared by the ranges must therefore be picked in the 250 kHz
range.

The IP holds no clocked logic. TRIM, RNG and RNG1 are static levels into `lowbq_dac`, whose switches are driven by
inverters, so no logic bench or OpenROAD flow applies.

`model/lowbq_gm.va` models one transconductor for OpenVAF. Its differential output current is
Gm·VL·tanh(v/VL) of the differential input v, with VL = 1/√(3·k3), so that the small-signal law is
Gm·v·(1 − k3·v²) and the current saturates instead of folding back. It adds the output conductance, the input and
output capacitance, a common-mode loop to `vcm`, and white and flicker noise currents. Gm and k3 come from a DC
sweep of the cell at the trimmed code's bias and slice count, the terminal admittances from AC runs with the outputs
held at 0.9 V, and the noise from a .noise run into noiseless loads (`lowbq/model.py`). `model/lowbq_model.spice`
places four instances in the same loop, with the kit's MIM capacitors of `lowbq_caps` and the wire loads of
`spice/lowbq_wires.spice`, which `lowbq_core` places as well. The datasheet is `doc/datasheet.rst`.

## 2. Results

The table gives the worst figure of each row over its corners and samples. Every figure is from one run of
`signoff run signoff/lowbq.toml` at this revision, on the schematics of `lowbq_gm`, `lowbq_dac` and `lowbq_caps`
with estimated wire loads. The model rows compare the model filter with that schematic filter at the same code and
corner. The corners are tt (1.8 V, 27 C), ss (1.7 V, −40 C, passives high) and ff (1.9 V, 125 C, passives low).
The mismatch rows of the specification use fixed-seed samples at tt, and the project's load-current and supply
rows use 10 samples at every corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| f0 after trim, 250 kHz range, 27 C | 240 to 260 kHz | 252.3 kHz | tt |
| f0 after trim, 500 kHz range, 27 C | 480 to 520 kHz | 496.1 kHz | ff |
| f0 after trim, 1 MHz range, 27 C | 960 to 1040 kHz | 1026.9 kHz | ff |
| Output noise, 1 kHz to 2.5 MHz, 250 kHz range | ≤ 200 uVrms | 66.6 uVrms | ff |
| Output noise, 1 kHz to 5 MHz, 500 kHz range | ≤ 200 uVrms | 65.3 uVrms | ff |
| Output noise, 1 kHz to 10 MHz, 1 MHz range | ≤ 200 uVrms | 65.6 uVrms | ff |
| THD, 200 mVpp, 50 kHz, 250 kHz range | ≤ −40 dBc | −43.6 dBc | ff |
| THD, 200 mVpp, 50 kHz, 500 kHz range | ≤ −40 dBc | −48.1 dBc | ff |
| THD, 200 mVpp, 50 kHz, 1 MHz range | ≤ −40 dBc | −55.8 dBc | ff |
| THD, as above, 1 MHz range, 10 mismatch samples | ≤ −40 dBc | −54.7 dBc | tt |
| Gain at f0 relative to DC, 250 kHz range | −3.6 to −2.4 dB | −3.26 dB | ss |
| Gain at f0 relative to DC, 500 kHz range | −3.6 to −2.4 dB | −3.20 dB | ss |
| Gain at f0 relative to DC, 1 MHz range | −3.6 to −2.4 dB | −3.08 dB | ss |
| Gain at f0, 250 kHz and 1 MHz ranges, 10 mismatch samples | −3.6 to −2.4 dB | −3.31 dB | tt |
| CMFB phase margin, 250 kHz range | ≥ 50 deg | 62.2 deg | tt |
| CMFB phase margin, 500 kHz range | ≥ 50 deg | 61.9 deg | tt |
| CMFB phase margin, 1 MHz range | ≥ 50 deg | 60.0 deg | ss |
| Load current of each enabled slice against its half tail, 10 samples | ±30 % | −15.1 % | ss, 1 MHz |
| Rejection of VDD at the differential output, 100 kHz and 1 MHz, 10 samples | ≥ 60 dB | 67.9 dB | ss, 250 kHz |
| Supply current, 1 MHz range, tt, 1.8 V | ≤ 300 uA | 244.2 uA | tt |
| Output common mode 25 us after input common-mode steps to 0.2 and 1.6 V | ≤ 20 mV | 0.9 mV | ff, 500 kHz |
| Rejection after power-up and range switch, tt | 34 to 48 dB | 39.5 dB | tt |
| Rejection after power-up and range switch | 34 to 48 dB | 37.7 dB | ss |
| Model f0 against the transistors, 250 kHz range | ±3 % | +0.12 % | ff |
| Model f0 against the transistors, 1 MHz range | ±3 % | +0.49 % | ff |

The project's load-current, THD, 500 kHz, supply-rejection and overload rows are its own, in `signoff/lowbq.toml`. The
tuning-mode rows of the specification are not measured, because the tuning block is not built (section 7).

Stretch rows are printed and gate nothing. The noise target of 120 uVrms and the CMFB target of 60 deg are met by
the figures above, and the output common mode rejects VDD by at least 36.2 dB (ff, 1 MHz range) against a
target of 20 dB. THD in the 250 kHz range misses its −46 dBc target at ff, and reads −48.2 and −54.8 dBc at tt
and ss. The reported figures of the same run are given in the next table.

| Figure | Value |
|---|---|
| Untrimmed f0 (code 8), 250 kHz range, 27 C | 232.6 to 326.6 kHz |
| Untrimmed f0 (code 8), 1 MHz range, 27 C | 913.7 to 1268.7 kHz |
| f0 drift from 27 C with the code held, 250 kHz range | −14.1 % to +14.1 % |
| f0 drift from 27 C with the code held, 1 MHz range | −13.6 % to +14.1 % |
| Output offset, mean ± 3 sigma of 20 samples | −20.8 to +22.0 mV |
| Supply current, 1 MHz range, trimmed code, tt, ss and ff | 244.2, 365.1 and 172.8 uA |

The cell alone runs its own configuration, `signoff run signoff/lowbq_gm.toml`, on its schematic until it is
redrawn. The `gm_cmfb` deck loads it as at V1 and as at V2 with one and four slices, and its worst margin is
61.3 deg (ss). The crossings of process, supply, temperature and passives in `doc/crossings.rst` were run on the
first release's unsliced cell and are not yet run on the sliced one.

## 3. Set-up

The tools are those of the machine: ngspice, xschem, Magic, netgen, OpenVAF and the SKY130 PDK under
`$PDK_ROOT`, with Python 3, numpy, matplotlib and pytest. `make netlist` stops with a message when `PDK_ROOT` or
`PDK` is unset or a symbol is not found. `signoff` is a tool that the project needs, and it is installed on the
machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

One corner of the filter is simulated by

    make sim CORNER=ss RANGE=500k

which prints every row that those benches feed, judged on this range's figures. The rows of the tuning mode run
the `ac` bench with `tune` = 1, which refuses it until the tuning block is built, so `make sim` ends with an error
after printing the other rows. The tests, with the whole sign-off on every configuration in `signoff/`, are run by

    make check

`.ci/run` installs what CI needs and runs `make check`.

## 4. Make targets

The targets are listed below. CORNER is one of tt, ss and ff, and RANGE one of 250k, 500k and 1M.

| Target | Action |
|---|---|
| `make netlist` | xschem in batch Tcl on the leaf schematics, into `build/netlist/` |
| `make schematic-png` | the schematic pictures of `lowbq_gm` and its slice, through xschem's SVG and rsvg-convert |
| `make sim CORNER=tt RANGE=1M` | AC, .noise and the 50 kHz single-tone transient at one corner |
| `make trim CORNER=ff RANGE=250k` | all 16 codes at 27 C, and the code nearest nominal f0 |
| `make layout`, `make extract` | stop with a message until `lowbq_gm` is redrawn for the slices |
| `make model-build` | OpenVAF on `model/lowbq_gm.va`, into `build/model/lowbq_gm.osdi` |
| `make model CORNER=ss RANGE=1M` | the `model` bench at one corner, then the long records on the model alone (THD against amplitude and tone, noise spectrum) with the transistors at 200 and 400 mVpp and the integrated noise, into `build/model/CORNER_RANGE/` |
| `make model-records` | after `make check`: the same long records, in the 250 kHz and 1 MHz ranges at tt, from the fits of the sign-off run, into `build/model/tt_1M/` and `build/model/tt_250k/` |
| `make datasheet` | `make model-records`, then `doc/datasheet.rst` and its plots |
| `make crossings` | block benches, trim, ac, thd and cmfb in all three ranges at the five crossings, then thd and cmfb with 10 mismatch samples at ff_cold_low, into `build/crossings/` |
| `make test` | pytest on the trim picker, the measurements, the netlist script, the model fit and the datasheet |
| `make signoff` | `signoff run signoff/lowbq.toml` |
| `make release` | `signoff run --release` on each configuration, which allows no open item |
| `make check` | `make test`, then `signoff run` on each configuration, then `make datasheet` and the open items |

## 5. Benches

Every figure comes from a bench in `benches/`. Every bench takes `rng` = 0, 1 or 2 for the 250 kHz, 1 MHz and
500 kHz ranges and `tune` = 0, and refuses any other value with an error, because the tuning mode is not built.
The command benches run the 16-code trim search at 27 C first and then simulate at the corner's own temperature
with the picked code, with the same mismatch draw. The `ac` bench shows this with `draw_check_pct`, the f0 of the
picked code simulated again at 27 C against the search's.

| Bench | Kind | Figures |
|---|---|---|
| `trim` | command | `f0_khz`, `f0_untrimmed_khz`, `code`, `f0_code0_khz`, `f0_code15_khz` |
| `ac` | command | `gain_f0_db`, `f0_drift_pct`, `draw_check_pct` |
| `noise` | command | `vn_uv` |
| `thd` | command | `thd_dbc` |
| `idd` | command | `idd_ua`, averaged 25 to 30 us after power-up |
| `func` | command | `reject_db`, after power-up in another range and a switch into the range under test |
| `overload` | command | `cm_error_mv`, the output common mode's largest error from 0.9 V, 25 to 30 us after each of two 5 us input common-mode steps, to 0.2 V and to 1.6 V |
| `psrr` | command | `psrr_dm_db` and `psrr_cm_db`, the rejection of VDD at the differential and common-mode output at 100 kHz and 1 MHz |
| `model` | command | `f0_err_pct` of the model filter against the transistor filter at the corner's temperature, and the fit (`gm_us`, `k3_per_v2`, `vl_mv`, `gout_us`, `cin_ff`, `cout_ff`, `noise_white_pa_rthz`, `noise_corner_hz`) |
| `cmfb` | deck | `pm_deg` of the V1 and V2 loops at codes 0 and 15, and `load_err_pct` of every enabled slice's load on each side of each cell |
| `offset` | deck | `vos_mv`, and `vos_settle_uv`, the drift of a 60 us transient from the operating point |
| `gm_cmfb` | deck | `pm_deg` of `lowbq_gm` alone, loaded as at V1 and as at V2, with one and four slices, at 2.92 and 9.17 uA into ib, the currents of codes 0 and 15 (`signoff/lowbq_gm.toml`) |
| `gm_cell`, `dac_cell` | deck | block figures, run by hand with `signoff sim` (`gm_cell` with `--schematic`). `dac_cell` prints `step_lsb`, each code step of each output over the mean step |

Every CMFB deck sweeps from 0.1 Hz and counts the loop's phase lag from DC. A lag that reads as a lead comes from
a right-half-plane pole, so it is counted a whole turn down and the margin reads negative.

Every bench drives the inputs through 2 kOhm per side and loads each output with 2 pF. The logic pins and VCM are
fed through 1 kOhm, and IREF comes from a supply other than VDD.

ngspice gives the kit's res_high_po no noise in `.noise`. The degeneration resistors therefore add nothing to the
noise figures, and a hand run with an ideal noisy resistor of the same value in their place moved the integrated
noise by a negligible amount (schematic).

## 6. Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds with
`make netlist` and must see caught. They are listed in the table below.

| Fault | Slip | Caught by |
|---|---|---|
| `compensation_on_mirror` | the lead network of the common-mode loop wired to the DDA's diode node instead of `cmfb`, in `lowbq_gm.sch` | `cmfb_pm_1m` of `signoff/lowbq.toml` |
| `half_tail_units` | each half tail of the slice at 6 units against the bias diode's 8, in `lowbq_gm_slice.sch` | `f0_1m` of `signoff/lowbq.toml` |

The tail fault lowers every slice's current to 0.75 ib, so it moves the fitted Gm of the `model` bench and the
picked codes. The layout fault returns with the redrawn `lowbq_gm` (section 7).

## 7. Open items

`signoff/pending` lists every row that is not met and every part that is not built yet, and CI prints it. Both
configurations end in SIGNOFF OPEN with only these items open:

- the tuning mode: the block `lowbq_tune`, and the rows `f0_tuned_250k`, `f0_tuned_1m`, `function_tuned` and
  `tune_pm`, with the stretch rows of the tuned drift,
- the layouts: `lowbq_gm` is not redrawn for the slices, so `gm_cmfb_pm` of `signoff/lowbq_gm.toml` is met only on
  the schematic and the planted layout fault waits for it, and `lowbq_dac`, `lowbq_caps` and `lowbq_tune` are not
  drawn, so their configurations are not written yet (their locked limits are copied into `signoff/`),
- the crossings, which are not yet rerun on the sliced cell,
- the THD target of −46 dBc in the 250 kHz range at ff. The trim picks code 1 there, the lowest current of any
  corner, and a wider linear range at the same Gm costs tail current at every corner, against a supply target of
  280 uA at tt for the tuning mode.

The metal3 trunks of the first release's layout coupled `cmfb` to outn by 38.8 fF against 26.8 fF to outp. That
case is repaired by the redraw of `lowbq_gm`, and `doc/design_review.rst` lists it until then.
