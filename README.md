# lowbq

lowbq is a fully differential gm-C second-order Butterworth low-pass filter on SKY130. It is the anti-alias stage
ahead of a telemetry ADC, with a corner frequency of 250 kHz or 1 MHz selected by pin RNG and a 4-bit static trim
TRIM[3:0]. Its headline figure is low integrated output noise in either range. It runs from 1.7 to 1.9 V over
−40 to 125 C, with input and output common mode at 0.9 V.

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

Range and trim act only on the tail current. A binary-weighted nfet_01v8 mirror DAC, fed by a 10 uA reference,
sets every bias current of the four cells, so f0 follows the current through the cells' gm.

    I_ib = I_unit · (B_rng + code) · K_rng,   B = 11, K = 14 in the 1 MHz range,   B = 18, K = 1 in the 250 kHz range

The base differs between the ranges because f0 grows as I^0.5 in the 1 MHz range and as I^0.75 in the 250 kHz
range. Seven base legs are therefore switched in by RNG low, and the unit current is 42 nA in that range.

Each cell is an nfet_01v8_lvt pair with cascoded pfet_01v8_lvt current-source loads and a long-L tail. The pair
runs at gm/ID 8.3 (16/4.5 um) on a tail of 9 ib, so Gm stays set by the tail current while a single cell's gm
droops by only 8 % at ±100 mV differential input at tt (`gm_cell`, schematic). A differential-difference-pair CMFB drives the load gates
and is compensated from the load-gate node by 0.6 pF Miller capacitors to the outputs.

The blocks are listed in the table below.

| Block | View | Ports |
|---|---|---|
| `lowbq_gm` | xschem, `xschem/lowbq_gm.sch`, and Magic, `layout/lowbq_gm.tcl` | `inp inn outp outn senp senn vcm ib vdd vss` |
| `lowbq_dac` | xschem, `xschem/lowbq_dac.sch` | `iref rng trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 vdd vss` |
| `lowbq_caps` | xschem, `xschem/lowbq_caps.sch` | `c1p c1n c2p c2n vss` |
| `lowbq_core` | hand-written SPICE, `spice/lowbq_core.spice` | `inp inn outp outn v1p v1n s1p s1n s2p s2n vcm iref rng trim0 trim1 trim2 trim3 vdd vss` |
| `lowbq` | hand-written SPICE, `spice/lowbq.spice` | `inp inn outp outn vcm iref rng trim0 trim1 trim2 trim3 vdd vss` |
| `lowbq_wires` | hand-written SPICE, `spice/lowbq_wires.spice` | `v1p v1n outp outn ib1 ib2 ib3 ib4 vcm inp inn vss` |
| `lowbq_gm` model | Verilog-A, `model/lowbq_gm.va` | `inp inn outp outn vcm vss` |
| `lowbq_model` | hand-written SPICE, `model/lowbq_model.spice` | `inp inn outp outn vcm vss` |

The schematics of `lowbq_gm` and `lowbq_dac` are typed out by `xschem/make_lowbq_gm.py` and
`xschem/make_lowbq_dac.py`, which hold their sizes. `lowbq_caps.sch` is hand-written.

`lowbq_gm` is drawn by `layout/lowbq_gm.tcl` from the kit's device generators, placed and wired by coordinates.
Its size table must equal the sizes of `make_lowbq_gm.py`. The input pair is common-centroid (ABBA) with end
dummies in its own p-tap ring, the loads and cascodes are interdigitated in one n-well with its tap ring, the
tail units surround the bias diodes in one array with the CMFB tails as a matched pair beside it, and the two
Miller units sit side by side with their top plates on the CMFB node. The cell is 101.2 x 113.2 um
(`make layout`), and every one of the four instances in the filter runs its extracted netlist. The layout is
shown in `doc/lowbq_gm_layout.png`, written by `make layout-png`.

![lowbq_gm layout](doc/lowbq_gm_layout.png)

Each range has its own trim code, picked at 27 C for the process and supply corner. The code of the new range
must be loaded whenever RNG changes, because f0 follows the current with a different exponent in each range.

The IP holds no clocked logic. TRIM and RNG are static levels into `lowbq_dac`, whose switches are driven by
inverters, so no logic bench or OpenROAD flow applies.

`model/lowbq_gm.va` models one transconductor for OpenVAF. Its differential output current is
Gm·VL·tanh(v/VL) of the differential input v, with VL = 1/√(3·k3), so that the small-signal law is
Gm·v·(1 − k3·v²) and the current saturates instead of folding back. It adds the output conductance, the input and
output capacitance, a common-mode loop to `vcm`, and white and flicker noise currents. Gm and k3 come from a DC
sweep of the extracted cell at the trimmed code's bias, the terminal admittances from AC runs with the outputs
held at 0.9 V, and the noise from a .noise run into noiseless loads (`lowbq/model.py`). `model/lowbq_model.spice`
places four instances in the same loop, with the kit's MIM capacitors of `lowbq_caps` and the wire loads of
`spice/lowbq_wires.spice`, which `lowbq_core` places as well. The datasheet is `doc/datasheet.rst`.

## 2. Results

The table gives the worst figure of each row of the specification over its corners and samples. Every figure is
from one run of `signoff run signoff/lowbq.toml` on the extracted `lowbq_gm` in all four instances, with
`lowbq_dac` and `lowbq_caps` from their schematics, so each figure is extracted for the transconductors and
schematic for the DAC and the capacitors. The model rows compare the model filter with that extracted filter at
the same code and corner. The corners are tt (1.8 V, 27 C), ss (1.7 V, −40 C, passives high) and
ff (1.9 V, 125 C, passives low), and the mismatch rows use fixed-seed samples at tt.

| Row | Limit | Worst | Where |
|---|---|---|---|
| f0 after trim, 250 kHz range, 27 C | 240 to 260 kHz | 247.9 kHz | tt |
| f0 after trim, 1 MHz range, 27 C | 960 to 1040 kHz | 983.1 kHz | ff |
| Output noise, 1 kHz to 2.5 MHz, 250 kHz range | ≤ 200 uVrms | 54.5 uVrms | ff |
| Output noise, 1 kHz to 10 MHz, 1 MHz range | ≤ 200 uVrms | 61.0 uVrms | ff |
| THD, 200 mVpp, 50 kHz, 1 MHz range | ≤ −40 dBc | −57.3 dBc | ff |
| THD, as above, 10 mismatch samples | ≤ −40 dBc | −55.1 dBc | tt |
| Gain at f0 relative to DC, 250 kHz range | −3.6 to −2.4 dB | −2.92 dB | ss |
| Gain at f0 relative to DC, 1 MHz range | −3.6 to −2.4 dB | −2.85 dB | ss |
| Gain at f0, both ranges, 10 mismatch samples | −3.6 to −2.4 dB | −2.78 dB | tt |
| CMFB phase margin, 250 kHz range | ≥ 50 deg | 71.7 deg | ff |
| CMFB phase margin, 1 MHz range | ≥ 50 deg | 68.5 deg | ff |
| Supply current, 1 MHz range, tt, 1.8 V | ≤ 300 uA | 233.2 uA | tt |
| Rejection after power-up and range switch, tt | 34 to 48 dB | 40.1 dB | tt |
| Rejection after power-up and range switch | 34 to 48 dB | 36.2 dB | ss |
| Model f0 against the transistors, 250 kHz range | ±3 % | +0.26 % | ff |
| Model f0 against the transistors, 1 MHz range | ±3 % | +0.32 % | ff |

The stretch rows of noise (120 uVrms) and THD (−46 dBc) are met by the same figures. The reported figures of the
same run are given in the next table.

| Figure | Value |
|---|---|
| Untrimmed f0 (code 8), 250 kHz range, 27 C | 224.4 to 291.8 kHz |
| Untrimmed f0 (code 8), 1 MHz range, 27 C | 918.6 to 1192.5 kHz |
| f0 drift from 27 C with the code held, 250 kHz range | −14.7 % to +16.0 % |
| f0 drift from 27 C with the code held, 1 MHz range | −21.1 % to +23.3 % |
| Output offset, mean ± 3 sigma of 20 samples | −9.4 to +9.6 mV |

The model was also run at length by `make model-records` on the tt fit of the same sign-off run, as `make model
CORNER=tt RANGE=1M` does, and its main points are compared with the transistors (extracted `lowbq_gm`, schematic
DAC and caps) in the next table.

| Figure, tt, 1 MHz range | Model | Transistors | Difference |
|---|---|---|---|
| f0 at code 6 | 991.5 kHz | 988.6 kHz | +0.30 % |
| THD at 200 mVpp, 50 kHz | −58.0 dBc | −57.6 dBc | −0.4 dB |
| THD at 400 mVpp, 50 kHz | −45.5 dBc | −43.3 dBc | −2.2 dB |
| Output noise, 1 kHz to 10 MHz | 48.6 uVrms | 49.4 uVrms | −1.6 % |

The drawn cell alone passes its own configuration, `signoff run signoff/lowbq_gm.toml`: zero DRC errors in the
kit's KLayout deck and Magic's full rules, an LVS match, and a CMFB phase margin of 67.5 deg at the worst corner
(ff), extracted. The five crossings of process, supply, temperature and passives are recorded in
`doc/crossings.rst` (`make crossings`, extracted `lowbq_gm`). The worst of them is ff at 1.7 V and −40 C with the
passives low, where THD over 10 samples reads −49.7 dBc at worst and the CMFB margin 66.2 deg.

## 3. Set-up

The tools are those of the machine: ngspice, xschem, Magic, netgen, OpenVAF and the SKY130 PDK under
`$PDK_ROOT`, with Python 3, numpy, matplotlib and pytest. `make netlist` stops with a message when `PDK_ROOT` or `PDK` is unset or a symbol is
not found. `signoff` is a tool that the project needs, and it is installed on the machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off.

One corner of the filter is simulated by

    make sim CORNER=ss RANGE=1M

and the tests, with the whole sign-off on every configuration in `signoff/`, are run by

    make check

`.ci/run` installs what CI needs and runs `make check`.

## 4. Make targets

The targets are listed below. CORNER is one of tt, ss and ff, and RANGE one of 250k and 1M.

| Target | Action |
|---|---|
| `make netlist` | xschem in batch Tcl on the leaf schematics, into `build/netlist/` |
| `make sim CORNER=tt RANGE=1M` | AC, .noise and the 50 kHz single-tone transient at one corner |
| `make trim CORNER=ff RANGE=250k` | all 16 codes at 27 C, and the code nearest nominal f0 |
| `make layout` | draws `lowbq_gm` in Magic into `build/layout/` and stops on any DRC error of Magic's full rules |
| `make extract` | `signoff extract signoff/lowbq_gm.toml lowbq_gm`, the LVS match and `build/extracted/lowbq_gm.spice` |
| `make layout-png` | the layout picture `doc/lowbq_gm_layout.png` from the extracted GDS |
| `make model-build` | OpenVAF on `model/lowbq_gm.va`, into `build/model/lowbq_gm.osdi` |
| `make model CORNER=ss RANGE=1M` | the `model` bench at one corner, then the long records on the model alone (THD against amplitude and tone, noise spectrum) with the transistors at 200 and 400 mVpp and the integrated noise, into `build/model/CORNER_RANGE/` |
| `make model-records` | after `make check`: the same long records, in both ranges at tt, from the fits of the sign-off run, into `build/model/tt_1M/` and `build/model/tt_250k/` |
| `make datasheet` | `make model-records`, then `doc/datasheet.rst` and its plots |
| `make crossings` | block benches, trim, ac, thd and cmfb at the five crossings, then thd and cmfb with 10 mismatch samples at ff_cold_low, into `build/crossings/` |
| `make test` | pytest on the trim picker, the measurements, the netlist script and the model fit |
| `make signoff` | `signoff run signoff/lowbq.toml`, after `make layout` |
| `make release` | `signoff run --release` on each configuration, which allows no open item |
| `make check` | `make test`, then `signoff run` on each configuration, then `make datasheet` and the open items |

## 5. Benches

Every figure comes from a bench in `benches/`. The command benches run the 16-code trim search at 27 C first and
then simulate at the corner's own temperature with the picked code, with the same mismatch draw. The `ac` bench
shows this with `draw_check_pct`, the f0 of the picked code simulated again at 27 C against the search's, which
reads 0 in all 38 ac runs of `signoff run signoff/lowbq.toml` (extracted `lowbq_gm`, schematic DAC and caps).

| Bench | Kind | Figures |
|---|---|---|
| `trim` | command | `f0_khz`, `f0_untrimmed_khz`, `code`, `f0_code0_khz`, `f0_code15_khz` |
| `ac` | command | `gain_f0_db`, `f0_drift_pct`, `draw_check_pct` |
| `noise` | command | `vn_uv` |
| `thd` | command | `thd_dbc` |
| `idd` | command | `idd_ua` |
| `func` | command | `reject_db` |
| `model` | command | `f0_err_pct` of the model filter against the transistor filter at the corner's temperature, and the fit (`gm_us`, `k3_per_v2`, `vl_mv`, `gout_us`, `cin_ff`, `cout_ff`, `noise_white_pa_rthz`, `noise_corner_hz`) |
| `cmfb` | deck | `pm_deg` of the V1 and V2 loops at codes 0 and 15 |
| `offset` | deck | `vos_mv`, and `vos_settle_uv`, the drift of a 60 us transient from the operating point |
| `gm_cmfb` | deck | `pm_deg` of `lowbq_gm` alone at the `ib` of codes 0 and 15 of both ranges (`signoff/lowbq_gm.toml`) |
| `gm_cell`, `dac_cell` | deck | block figures, run by hand with `signoff sim` (`gm_cell` with `--schematic`) |

Every CMFB deck sweeps from 0.1 Hz and counts the loop's phase lag from DC. A lag that reads as a lead comes from
a right-half-plane pole, so it is counted a whole turn down and the margin reads negative.

Every bench drives the inputs through 2 kOhm per side and loads each output with 2 pF. The logic pins and VCM are
fed through 1 kOhm, and IREF comes from a supply other than VDD.

## 6. Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds and must
see caught. They are listed in the table below.

| Fault | Slip | Build | Caught by |
|---|---|---|---|
| `cmfb_miller_on_mirror` | Miller capacitors on the DDA's diode node, in the schematic generator and the layout script | `make_lowbq_gm.py`, then `make layout model-build` | `cmfb_pm_1m` of `signoff/lowbq.toml` |
| `tail_mirror_ratio` | tail M3 at 24 units instead of 36 (6 ib), in the schematic generator and the layout script | `make_lowbq_gm.py`, then `make layout model-build` | `f0_1m` of `signoff/lowbq.toml` |
| `pair_drain_on_other_output` | drains of the inp half of the pair on outp, in the layout script only | `make layout` | `lvs` of `signoff/lowbq_gm.toml` |

The tail fault moves the figures of the `model` bench. On the patched copy the picked code of the 1 MHz range
becomes 15 at tt and ss and 9 at ff, against 6, 12 and 2, and the fitted Gm at ss falls from 136.5 to 118.2 uS
(`signoff sim signoff/lowbq.toml model --corner tt,ss,ff --at rng=1`, extracted `lowbq_gm`). At ss even code 15
gives only 875.4 kHz at 27 C (`signoff sim` of `trim_codes` on the same copy), so `f0_1m` fails there.

## 7. Open items

`signoff/pending` lists every row that is not met and every part that is not built yet, and CI prints it. It is
empty, and `make release`, which runs `signoff run --release` on each configuration, ends in SIGNOFF PASS for
both `signoff/lowbq.toml` and `signoff/lowbq_gm.toml`, with the figures of section 2.

The specification sets THD in the 1 MHz range only. In the 250 kHz range the cells run at a quarter of the Gm,
where the pair's linear range is a third, and a 50 kHz tone lies at f0/5. At tt and 200 mVpp, THD there reads
−27.5 dBc at 50 kHz on the transistors (extracted `lowbq_gm`, schematic DAC and caps) and −38.3 dBc at 12.5 kHz
(f0/20) on the model, both from `make model-records` on the fits of the sign-off run. This is stated in the
datasheet and is not a row of the specification.
