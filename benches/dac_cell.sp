lowbq_dac block testbench
*-----------------------------------------------------------------------
* dac_cell.sp  bias DAC code sweep, decoder, matching and supply
*-----------------------------------------------------------------------

.param vdd=1.8 tune=0
* tune high holds the legs at code 8, so the code steps are measured with tune low only
.csparam tune_low = {tune == 0}
.include ../build/netlist/lowbq_dac.spice

*-----------------------------------------------------------------------
* Supply and reference
*-----------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Iref    0       iref    10u

*-----------------------------------------------------------------------
* Range and trim drive
*-----------------------------------------------------------------------
* The code and the range select are swept as voltages and split into
* bits, each driven through 1 kOhm. The 0.1 offset keeps every bit clear
* of a floor() edge. Select 0 to 3 is (rng, rng1) = 00, 01, 10, 11.
Vcode   code    0       0
Vsel    sel     0       0
Brng    rngs    0       V = {vdd} * floor((v(sel) + 0.1) / 2)
Brng1   rng1s   0       V = {vdd} * (floor(v(sel) + 0.1)        - 2 * floor((v(sel) + 0.1) / 2))
Bt0     t0s     0       V = {vdd} * (floor(v(code) + 0.1)       - 2 * floor((v(code) + 0.1) / 2))
Bt1     t1s     0       V = {vdd} * (floor((v(code) + 0.1) / 2) - 2 * floor((v(code) + 0.1) / 4))
Bt2     t2s     0       V = {vdd} * (floor((v(code) + 0.1) / 4) - 2 * floor((v(code) + 0.1) / 8))
Bt3     t3s     0       V = {vdd} * (floor((v(code) + 0.1) / 8) - 2 * floor((v(code) + 0.1) / 16))
Rrng    rngs    rng     1k
Rrng1   rng1s   rng1    1k
Rt0     t0s     trim0   1k
Rt1     t1s     trim1   1k
Rt2     t2s     trim2   1k
Rt3     t3s     trim3   1k
Vtune   tunes   0       0
Rtune   tunes   tune    1k

*-----------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------
xdut iref rng rng1 tune trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 en1 en2 vdd 0 lowbq_dac

*-----------------------------------------------------------------------
* Cell bias diodes, as in lowbq_gm
*-----------------------------------------------------------------------
Vm1     ib1     load1   0
Vm2     ib2     load2   0
Vm3     ib3     load3   0
Vm4     ib4     load4   0
XL1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XL2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XL3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XL4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

.control
set num_threads=1

* refusal: the code steps exist only with tune low
if tune_low = 0
  echo "Error: tune is not 0; dac_cell.sp measures the code steps, which tune high holds at code 8"
  quit 1
end

save all
+ @m.xdut.xms0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xms2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* codes 0 to 15 at rng = 0, rng1 = 0
dc vcode 0 15 1

* ---- output current
let ib = (i(vm1) + i(vm2) + i(vm3) + i(vm4)) / 4
let ib_c0_ua  = ib[0] * 1e6
let ib_c8_ua  = ib[8] * 1e6
let ib_c15_ua = ib[15] * 1e6
print ib_c0_ua ib_c8_ua ib_c15_ua

* ---- code steps of each output
* step_lsb is each step over the mean step of its own output, 15 values
* for ib1, then ib2, ib3 and ib4.
let dnl = vector(4)
let n = 0
foreach out 1 2 3 4
  let iout = i(vm$out)
  let steps = (iout[1,15] - iout[0,14]) / ((iout[15] - iout[0]) / 15)
  let dnl[n] = vecmax(abs(steps - 1))
  let n = n + 1
  let k = 0
  while k < 15
    let step = steps[k]
    echo "step_lsb = $&step"
    let k = k + 1
  end
end

* ---- trim resolution
* Steps in percent of the code 8 current, and step_local_pct in percent
* of the current just below the step.
let step_ib = ib[1,15] - ib[0,14]
let step_max_pct = vecmax(step_ib) / ib[8] * 100
let step_min_pct = vecmin(step_ib) / ib[8] * 100
let step_local_pct = vecmax(step_ib / ib[0,14]) * 100
print step_max_pct step_min_pct step_local_pct

* ---- base and linearity
* The LSB is the mean step, so base_b reads the base count B back, and
* dnl_lsb is the worst step error of the four outputs in LSB.
let lsb = (ib[15] - ib[0]) / 15
let base_b = ib[0] / lsb
let lsb_na = lsb * 1e9
let dnl_lsb = vecmax(dnl)
print base_b lsb_na dnl_lsb

* ---- output matching
let spread = vector(4)
let spread[0] = vecmax(abs(i(vm1) - ib) / ib)
let spread[1] = vecmax(abs(i(vm2) - ib) / ib)
let spread[2] = vecmax(abs(i(vm3) - ib) / ib)
let spread[3] = vecmax(abs(i(vm4) - ib) / ib)
let match_pct = vecmax(spread) * 100
print match_pct

* ---- off-leg leakage
* Sum of the four off switches at code 0, over the bit 0 leg when on
let leak = @m.xdut.xms0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id]
+        + @m.xdut.xms2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]
let unit = @m.xdut.xms0.msky130_fd_pr__nfet_01v8[id]
let leak_lsb = leak[0] / unit[1]
let unit_na = unit[1] * 1e9
print leak_lsb unit_na

* ---- headroom of the fan-out
let margin = vector(4)
let margin[0] = vecmin(vdd - v(ib1) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin[1] = vecmin(vdd - v(ib2) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin[2] = vecmin(vdd - v(ib3) - abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin[3] = vecmin(vdd - v(ib4) - abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let out_margin_mv = vecmin(margin) * 1000
let pbias_min_v = vecmin(v(xdut.pbias))
print out_margin_mv pbias_min_v

* ---- supply at code 15, less the four outputs
let idd = -i(vdd) - 4 * ib
let idd_ua = idd[15] * 1e6
print idd_ua

* ---- range decoder at code 8
* The DAC current must not move with the range, and en1, en2 must sit
* at a rail. Names read en1_RS_v with R = rng and S = rng1.
alter vcode dc=8
dc vsel 0 3 1
let en1_00_v = v(en1)[0]
let en1_01_v = v(en1)[1]
let en1_10_v = v(en1)[2]
let en1_11_v = v(en1)[3]
let en2_00_v = v(en2)[0]
let en2_01_v = v(en2)[1]
let en2_10_v = v(en2)[2]
let en2_11_v = v(en2)[3]
print en1_00_v en1_01_v en1_10_v en1_11_v
print en2_00_v en2_01_v en2_10_v en2_11_v
let ib_sel = (i(vm1) + i(vm2) + i(vm3) + i(vm4)) / 4
let rng_shift_pct = vecmax(abs(ib_sel - ib_sel[0]) / ib_sel[0]) * 100
print rng_shift_pct
.endc

.end
