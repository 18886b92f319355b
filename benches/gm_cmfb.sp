* lowbq_gm cmfb bench: common-mode loop of the cell alone
* ============================================================================
* gm_cmfb.sp  CMFB phase margin of lowbq_gm at the ends of the trim
* ============================================================================
* Each output carries what the filter output node carries: the 2 pF ADC load,
* one 20 x 20 um balance MIM unit, the feedback cell's input and the top-level
* wire estimate. The loop is opened at the sense inputs by series sources.

.include ../build/netlist/lowbq_gm.spice

.param vdd=1.8

* ---------------------------------------------------------------- cell
xdut cmi cmi outp outn senp senn vcm ib vdd vss lowbq_gm
vvdd vdd 0 {vdd}
vvss vss 0 0
vcmi cmi 0 dc 0.9
vvcm vcm 0 dc 0.9
ibias vdd ib dc 5u

* ---------------------------------------------------------------- loop break
vinjp senp outp dc 0 ac 1
vinjn senn outn dc 0 ac 1

* ---------------------------------------------------------------- output load
cloadp outp 0 2p
cloadn outn 0 2p
xbalp outp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xbaln outn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
cwirep outp vss 180f
cwiren outn vss 180f
xfeedback outn outp fbp fbn fbp fbn vcm ibf vdd vss lowbq_gm
ibiasf vdd ibf dc 5u
cfbp fbp 0 1p
cfbn fbn 0 1p

.control
set num_threads=1

* Phase lag from DC, where the loop gain is real and positive. A lag that reads
* as a lead is a right-half-plane pole (the loop is unstable), so it is
* counted a whole turn down; a loop gain that is negative at DC has no margin.
define lag(phase, phase_dc, gain_dc) (gain_dc > 0) * ((phase - phase_dc) - 360 * ((phase - phase_dc) > 0)) - (gain_dc <= 0) * 360

* ib of codes 0 and 15, 250 kHz range then 1 MHz range
foreach current 0.42u 0.80u 3.51u 8.38u
  alter ibias dc = $current
  alter ibiasf dc = $current
  op
  ac dec 40 0.1 10g
  let loop = -(v(outp) + v(outn)) / (v(senp) + v(senn))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_deg at=crossover
  let pm_deg = 180 + lag(phase, loop_deg[0], real(loop[0]))
  echo "ib $current"
  print pm_deg
end
.endc
.end
