* lowbq_gm cmfb bench: common-mode loop of the cell alone
* ============================================================================
* gm_cmfb.sp  CMFB phase margin of lowbq_gm at the ends of the trim
* ============================================================================
* Two circuits load the cell as the filter loads it, and each loop is opened
* at the sense inputs by series sources. At V2 one cell drives the 2 pF ADC
* load, one 19.8 x 19.8 um balance MIM unit, the feedback cell's input and the
* top-level wire estimate. At V1 three cells share one CMFB node and only one
* senses, and the node carries four grounded MIM units, the wire estimate and
* the inputs of the damping and second cells.

.include ../build/netlist/lowbq_gm.spice

.param vdd=1.8 rng=1 tune=0
.csparam rng_known = {rng == 0 || rng == 1 || rng == 2}
.csparam tune_built = {tune == 0}

vvdd vdd 0 {vdd}
vvss vss 0 0
vcmi cmi 0 dc 0.9
vvcm vcm 0 dc 0.9

* ---------------------------------------------------------------- slices
venable1 en1 0 dc 0
venable2 en2 0 dc 0

* ---------------------------------------------------------------- V2 cell
xdut cmi cmi outp outn senp senn vcm cmfb ib en1 en2 vdd vss lowbq_gm
ibias vdd ib dc 1.38u
vinjp senp outp dc 0 ac 1
vinjn senn outn dc 0 ac 1

cloadp outp 0 2p
cloadn outn 0 2p
xbalp outp vss sky130_fd_pr__cap_mim_m3_1 W=19.8 L=19.8 m=1
xbaln outn vss sky130_fd_pr__cap_mim_m3_1 W=19.8 L=19.8 m=1
cwirep outp vss 180f
cwiren outn vss 180f
xfeedback outn outp fbp fbn fbp fbn vcm fbcmfb ibf en1 en2 vdd vss lowbq_gm
ibiasf vdd ibf dc 1.38u
cfbp fbp 0 1p
cfbn fbn 0 1p

* ---------------------------------------------------------------- V1 cells
* The input cell senses V1, the damping and feedback cells sense vcm.
xinput cmi cmi v1p v1n sen1p sen1n vcm cmfb1 ib1 en1 en2 vdd vss lowbq_gm
xdamping v1n v1p v1p v1n vcm vcm vcm cmfb1 ib2 en1 en2 vdd vss lowbq_gm
xfeedbk cmi cmi v1p v1n vcm vcm vcm cmfb1 ib3 en1 en2 vdd vss lowbq_gm
ibias1 vdd ib1 dc 1.38u
ibias2 vdd ib2 dc 1.38u
ibias3 vdd ib3 dc 1.38u
vinj1p sen1p v1p dc 0 ac 1
vinj1n sen1n v1n dc 0 ac 1

xmim1p v1p vss sky130_fd_pr__cap_mim_m3_1 W=19.8 L=19.8 m=4
xmim1n v1n vss sky130_fd_pr__cap_mim_m3_1 W=19.8 L=19.8 m=4
cwire1p v1p vss 110f
cwire1n v1n vss 110f
xsecond v1p v1n secp secn secp secn vcm seccmfb ib4 en1 en2 vdd vss lowbq_gm
ibias4 vdd ib4 dc 1.38u
csecp secp 0 2p
csecn secn 0 2p

.control
set num_threads=1

* refusals
* An unknown range or a tune other than 0 stops the run before any analysis
* and any figure. signoff voids a run on its Error line.
if rng_known = 0
  echo "Error: rng is not 0, 1 or 2; gm_cmfb.sp knows no other range"
  quit 1
end
if tune_built = 0
  echo "Error: tune is not 0; gm_cmfb.sp runs lowbq_gm alone, from its own ib, and has no tuning mode"
  quit 1
end

* Phase lag from DC, where the loop gain is real and positive. A lag that reads
* as a lead is a right-half-plane pole (the loop is unstable), so it is
* counted a whole turn down; a loop gain that is negative at DC has no margin.
define lag(phase, phase_dc, gain_dc) (gain_dc > 0) * ((phase - phase_dc) - 360 * ((phase - phase_dc) > 0)) - (gain_dc <= 0) * 360

op
let level = v(vdd)

* one slice (250 kHz range) and four (1 MHz range), each at the ib of codes 0
* and 15, iref/24 times 7 and times 22, times 16/58 in the fan-out
foreach slices 1 4
  setplot op1
  if $slices = 4
    alter venable1 dc = $&level
    alter venable2 dc = $&level
  end
  foreach current 0.805u 2.53u
    alter ibias dc = $current
    alter ibiasf dc = $current
    alter ibias1 dc = $current
    alter ibias2 dc = $current
    alter ibias3 dc = $current
    alter ibias4 dc = $current
    ac dec 40 0.1 10g

    let loop = -(v(outp) + v(outn)) / (v(senp) + v(senn))
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac crossover_v2 when loop_db=0 fall=1
    meas ac phase_v2 find loop_deg at=crossover_v2
    let pm_deg = 180 + lag(phase_v2, loop_deg[0], real(loop[0]))
    echo "V2 load, $slices slices, ib $current"
    print pm_deg

    let loop = -(v(v1p) + v(v1n)) / (v(sen1p) + v(sen1n))
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac crossover_v1 when loop_db=0 fall=1
    meas ac phase_v1 find loop_deg at=crossover_v1
    let pm_deg = 180 + lag(phase_v1, loop_deg[0], real(loop[0]))
    echo "V1 load, $slices slices, ib $current"
    print pm_deg
  end
end
.endc
.end
