* lowbq cmfb bench: common-mode loop gain of the V1 and V2 loops
* ============================================================================
* cmfb.sp  CMFB phase margins and load currents, codes 0 and 15
* ============================================================================
* lowbq_core brings out the sense nets, so each loop is opened at its sense
* port. Near crossover the sense gates' impedance is not far above the node's,
* so each loop gain is taken by Middlebrook's two injections at the
* break, a series voltage and a shunt current into the sense side:
*
*     T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -v(node) / v(sense),  Ti = i(y) / i(x)
*
* with i(y) the part of the injected current that runs through the series
* source into the node and i(x) the rest, which runs into the sense side. Both
* sides of a loop are injected at once and summed, so the common mode is read.
* held = -1 runs codes 0 and 15. A held code of 0 to 15 runs that code alone:
* benches/cmfb_held.py sets it to the code of the 27 C trim search. loops = 0
* prints the load currents alone, without the four AC runs of each code: the
* load-current row's mismatch samples need only the operating point.

.include ../spice/lowbq_wires.spice
.include ../spice/lowbq_core.spice
.include ../build/netlist/lowbq_gm.spice
.include ../build/netlist/lowbq_dac.spice
.include ../build/netlist/lowbq_caps.spice
.include ../build/netlist/lowbq_tune.spice

.param vdd=1.8 rng=1 tune=0 held=-1 loops=1

* ---------------------------------------------------------------- range
* rng 0 is 250 kHz (one slice), 1 is 1 MHz (four), 2 is 500 kHz (two)
.csparam rng_known = {rng == 0 || rng == 1 || rng == 2}
.csparam tune_known = {tune == 0 || tune == 1}
.csparam held_known = {held == -1 || (held >= 0 && held <= 15 && held == floor(held))}
.csparam held = {held}
.csparam loops_known = {loops == 0 || loops == 1}
.csparam loops = {loops}
.csparam slices = {rng == 1 ? 4 : rng == 2 ? 2 : 1}

xdut inp inn outp outn v1p v1n s1p s1n s2p s2n vcm iref rng rng1 tune trim0
+ trim1 trim2 trim3 vdd vss lowbq_core
vvdd vdd 0 {vdd}
vvss vss 0 0

* ---------------------------------------------------------------- loop breaks
vinj1p s1p v1p dc 0 ac 0
vinj1n s1n v1n dc 0 ac 0
vinj2p s2p outp dc 0 ac 0
vinj2n s2n outn dc 0 ac 0
iinj1p 0 s1p dc 0 ac 0
iinj1n 0 s1n dc 0 ac 0
iinj2p 0 s2p dc 0 ac 0
iinj2n 0 s2n dc 0 ac 0

* ---------------------------------------------------------------- bench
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
* each trim bit from its own source, set per code below
vtrim0 trimsrc0 0 dc 0
vtrim1 trimsrc1 0 dc 0
vtrim2 trimsrc2 0 dc 0
vtrim3 trimsrc3 0 dc 0
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

.control
set num_threads=1

* refusals
* An unknown range or mode stops the run before any analysis
* and any figure. signoff voids a run on its Error line.
if rng_known = 0
  echo "Error: rng is not 0, 1 or 2; cmfb.sp knows no other range"
  quit 1
end
if tune_known = 0
  echo "Error: tune is not 0 (iref) or 1 (tuning loop); cmfb.sp knows no other mode"
  quit 1
end
if held_known = 0
  echo "Error: held is not -1 (codes 0 and 15) or a code of 0 to 15"
  quit 1
end
if loops_known = 0
  echo "Error: loops is not 0 (load currents alone) or 1 (load currents and loop gains)"
  quit 1
end

* Phase lag from DC, where the loop gain is real and positive. A lag that reads
* as a lead is a right-half-plane pole (the loop is unstable), so it is
* counted a whole turn down; a loop gain that is negative at DC has no margin.
define lag(phase, phase_dc, gain_dc) (gain_dc > 0) * ((phase - phase_dc) - 360 * ((phase - phase_dc) > 0)) - (gain_dc <= 0) * 360

op
let level = v(vdd)

if held < 0
  set codes = ( 0 15 )
else
  set codes = $&held
end

foreach code $codes
  * the code's bits, low bit first, as levels of the trim sources
  setplot op1
  let rest = $code
  foreach bit 0 1 2 3
    let half = floor(rest / 2)
    let on = (rest - 2 * half) * level
    alter vtrim$bit dc = $&on
    let rest = half
  end

  * load currents
  * Each enabled slice's load must carry the current of its own side's pair
  * device, so the error is read against that device, not against ib. The kit's
  * pfet reports its drain current as a positive number, so magnitudes are used.
  op
  foreach cell xinput xdamping xfeedbk xsecond
    foreach slice 0 1 2 3
      if $slice < slices
        let pair_n = abs(@m.xdut.{$cell}.xslice{$slice}.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
        let pair_p = abs(@m.xdut.{$cell}.xslice{$slice}.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
        let load_n = abs(@m.xdut.{$cell}.xslice{$slice}.xm5.msky130_fd_pr__pfet_01v8_lvt[id])
        let load_p = abs(@m.xdut.{$cell}.xslice{$slice}.xm6.msky130_fd_pr__pfet_01v8_lvt[id])
        let load_err_pct = 100 * (load_n / pair_n - 1)
        echo "load of $cell slice $slice outn side, code $code"
        print load_err_pct
        let load_err_pct = 100 * (load_p / pair_p - 1)
        echo "load of $cell slice $slice outp side, code $code"
        print load_err_pct
      end
    end
  end

  if loops = 1
    * each loop: the voltage injection, then the current injection, and the
    * return ratio from both runs (the first run's plot is named in the second)
    foreach loop 1 2
      if $loop = 1
        set yp = v1p
        set yn = v1n
      else
        set yp = outp
        set yn = outn
      end
      echo "loop V$loop, code $code"
      foreach other 1 2
        alter @vinj{$other}p[acmag] = 0
        alter @vinj{$other}n[acmag] = 0
        alter @iinj{$other}p[acmag] = 0
        alter @iinj{$other}n[acmag] = 0
      end
      alter @vinj{$loop}p[acmag] = 1
      alter @vinj{$loop}n[acmag] = 1
      ac dec 40 0.1 10g
      let tv = -(v($yp) + v($yn)) / (v(s{$loop}p) + v(s{$loop}n))
      set volt = $curplot
      alter @vinj{$loop}p[acmag] = 0
      alter @vinj{$loop}n[acmag] = 0
      alter @iinj{$loop}p[acmag] = 1
      alter @iinj{$loop}n[acmag] = 1
      ac dec 40 0.1 10g
      let iy = i(vinj{$loop}p) + i(vinj{$loop}n)
      let ti = iy / (2 - iy)
      let tv = {$volt}.tv
      let loop_gain = (tv * ti - 1) / (tv + ti + 2)
      let loop_db = db(loop_gain)
      let loop_deg = 180 / pi * cph(loop_gain)
      meas ac crossover_v$loop when loop_db=0 fall=1
      meas ac phase_v$loop find loop_deg at=crossover_v$loop
      let pm_deg = 180 + lag(phase_v$loop, loop_deg[0], real(loop_gain[0]))
      print pm_deg
    end
  end
end
.endc
.end
