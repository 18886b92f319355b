* lowbq offset bench: output differential offset at code 8
* ============================================================================
* offset.sp  output offset with the inputs at VCM, untrimmed code
* ============================================================================

.include ../spice/lowbq_wires.spice
.include ../spice/lowbq_core.spice
.include ../spice/lowbq.spice
.include ../build/netlist/lowbq_gm.spice
.include ../build/netlist/lowbq_dac.spice
.include ../build/netlist/lowbq_caps.spice
.include ../build/netlist/lowbq_tune.spice

.param vdd=1.8 rng=1 tune=0
.csparam rng_known = {rng == 0 || rng == 1 || rng == 2}
.csparam tune_known = {tune == 0 || tune == 1}

xdut inp inn outp outn vcm iref rng rng1 tune trim0 trim1 trim2 trim3 vdd vss lowbq
vvdd vdd 0 {vdd}
vvss vss 0 0

vinp srcp 0 dc 0.9
vinn srcn 0 dc 0.9
rsrcp srcp inp 2k
rsrcn srcn inn 2k
cloadp outp 0 2p
cloadn outn 0 2p
vvcm vcmsrc 0 dc 0.9
rvcm vcmsrc vcm 1k
vrefsupply refsupply 0 dc 3.3
iiref refsupply iref dc 10u
vrng rngsrc 0 dc {vdd * (rng == 1)}
vrng1 rng1src 0 dc {vdd * (rng == 2)}
rrng rngsrc rng 1k
rrng1 rng1src rng1 1k
* tune 0 takes iref, 1 the tuning loop
vtune tunesrc 0 dc {vdd * tune}
rtune tunesrc tune 1k

* code 8
vlow lowsrc 0 dc 0
vhigh highsrc 0 dc {vdd}
rtrim0 lowsrc trim0 1k
rtrim1 lowsrc trim1 1k
rtrim2 lowsrc trim2 1k
rtrim3 highsrc trim3 1k

.control
set num_threads=1

* refusals
* An unknown range or mode stops the run before any analysis
* and any figure. signoff voids a run on its Error line.
if rng_known = 0
  echo "Error: rng is not 0, 1 or 2; offset.sp knows no other range"
  quit 1
end
if tune_known = 0
  echo "Error: tune is not 0 (iref) or 1 (tuning loop); offset.sp knows no other mode"
  quit 1
end

op
let vos_mv = 1000 * (v(outp) - v(outn))
print vos_mv

* settling check
* A transient started from the operating point must stay on it. An operating
* point that is no true equilibrium drifts here, so the drift is printed.
tran 50n 60u
let vos_end_mv = 1000 * (v(outp)[length(time) - 1] - v(outn)[length(time) - 1])
let vos_settle_uv = 1000 * abs(vos_end_mv - op1.vos_mv)
print vos_end_mv vos_settle_uv
.endc
.end
