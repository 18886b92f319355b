lowbq_dac block testbench
*-----------------------------------------------------------------------
* dac_cell.sp  bias DAC code sweep, matching, leakage and supply
*-----------------------------------------------------------------------

.param vdd=1.8
.include ../build/netlist/lowbq_dac.spice

*-----------------------------------------------------------------------
* Supply and reference
*-----------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Iref    0       iref    10u

*-----------------------------------------------------------------------
* Range and trim drive
*-----------------------------------------------------------------------
* The code is swept as a voltage and split into bits, each driven
* through 1 kOhm. The 0.1 offset keeps every bit clear of a floor() edge.
Vcode   code    0       0
Vsel    sel     0       0
Brng    rngs    0       V = {vdd} * v(sel)
Bt0     t0s     0       V = {vdd} * (floor(v(code) + 0.1)       - 2 * floor((v(code) + 0.1) / 2))
Bt1     t1s     0       V = {vdd} * (floor((v(code) + 0.1) / 2) - 2 * floor((v(code) + 0.1) / 4))
Bt2     t2s     0       V = {vdd} * (floor((v(code) + 0.1) / 4) - 2 * floor((v(code) + 0.1) / 8))
Bt3     t3s     0       V = {vdd} * (floor((v(code) + 0.1) / 8) - 2 * floor((v(code) + 0.1) / 16))
Rrng    rngs    rng     1k
Rt0     t0s     trim0   1k
Rt1     t1s     trim1   1k
Rt2     t2s     trim2   1k
Rt3     t3s     trim3   1k

*-----------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------
xdut iref rng trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 vdd 0 lowbq_dac

*-----------------------------------------------------------------------
* Cell bias diodes
*-----------------------------------------------------------------------
Vm1     ib1     load1   0
Vm2     ib2     load2   0
Vm3     ib3     load3   0
Vm4     ib4     load4   0
XL1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

save all
+ @m.xdut.xms0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xms2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* codes 0 to 15 at rng = 0 (points 0 to 15), then at rng = 1 (16 to 31)
dc vcode 0 15 1 vsel 0 1 1

* ---- output current
let ib = (i(vm1) + i(vm2) + i(vm3) + i(vm4)) / 4
let ib_r0_c0_ua  = ib[0] * 1e6
let ib_r0_c8_ua  = ib[8] * 1e6
let ib_r0_c15_ua = ib[15] * 1e6
let ib_r1_c0_ua  = ib[16] * 1e6
let ib_r1_c8_ua  = ib[24] * 1e6
let ib_r1_c15_ua = ib[31] * 1e6
print ib_r0_c0_ua ib_r0_c8_ua ib_r0_c15_ua ib_r1_c0_ua ib_r1_c8_ua ib_r1_c15_ua

* ---- trim steps
* Steps are given in percent of the code 8 current of the same range,
* and step_local_pct in percent of the current just below the step.
let step0 = ib[1,15] - ib[0,14]
let step1 = ib[17,31] - ib[16,30]
let bound = vector(2)
let bound[0] = vecmax(step0) / ib[8]
let bound[1] = vecmax(step1) / ib[24]
let step_max_pct = vecmax(bound) * 100
let bound[0] = vecmin(step0) / ib[8]
let bound[1] = vecmin(step1) / ib[24]
let step_min_pct = vecmin(bound) * 100
let bound[0] = vecmax(step0 / ib[0,14])
let bound[1] = vecmax(step1 / ib[16,30])
let step_local_pct = vecmax(bound) * 100
print step_max_pct step_min_pct step_local_pct

* ---- base, range factor and linearity
* The LSB is the mean step of each range, so base_r0 and base_r1 read the
* base count B of each range, and dnl_lsb is the worst step error in LSB.
let lsb0 = (ib[15] - ib[0]) / 15
let lsb1 = (ib[31] - ib[16]) / 15
let base_r0 = ib[0] / lsb0
let base_r1 = ib[16] / lsb1
let k_eff = lsb1 / lsb0
let bound[0] = vecmax(abs(step0 / lsb0 - 1))
let bound[1] = vecmax(abs(step1 / lsb1 - 1))
let dnl_lsb = vecmax(bound)
print base_r0 base_r1 k_eff dnl_lsb

* ---- output matching
let spread = vector(4)
let spread[0] = vecmax(abs(i(vm1) - ib) / ib)
let spread[1] = vecmax(abs(i(vm2) - ib) / ib)
let spread[2] = vecmax(abs(i(vm3) - ib) / ib)
let spread[3] = vecmax(abs(i(vm4) - ib) / ib)
let match_pct = vecmax(spread) * 100
print match_pct

* ---- off-leg leakage
* Sum of the four off switches at code 0, over the bit 0 leg when on,
* both in the 250 kHz range where the unit is smallest.
let leak = @m.xdut.xms0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id]
+        + @m.xdut.xms2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]
let unit = @m.xdut.xms0.msky130_fd_pr__nfet_01v8[id]
let leak_lsb = leak[0] / unit[1]
let unit_r0_na = unit[1] * 1e9
print leak_lsb unit_r0_na

* ---- headroom of the fan-out
let margin1 = vdd - v(ib1) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin4 = vdd - v(ib4) - abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bound[0] = vecmin(margin1)
let bound[1] = vecmin(margin4)
let out_margin_mv = vecmin(bound) * 1000
let pbias_min_v = vecmin(v(xdut.pbias))
print out_margin_mv pbias_min_v

* ---- supply, 1 MHz range, code 15, less the four outputs
let idd = -i(vdd) - 4 * ib
let idd_ua = idd[31] * 1e6
print idd_ua
.endc

.end
