lowbq_gm block testbench
* ----------------------------------------------------------------------------
* gm_cell.sp   transconductor cell figures at one bias current
* ----------------------------------------------------------------------------

.param vdd   = 1.8
.param ibias = 1.38u
.param rng   = 1
.param tune  = 0

.include ../build/netlist/lowbq_gm.spice

* KLU returns wrong noise spectra, so the sparse solver is forced.
.options sparse

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vsupply     vdd       0         {vdd}
Vsupply_a   vdd_a     0         {vdd}
Vsupply_b   vdd_b     0         {vdd}
Vbias       vbias     0         {vdd}
Vref        vcm       0         0.9
Vinput      cmi       0         0.9

* ----------------------------------------------------------------------------
* Slices of the range: one at 250 kHz, two at 500 kHz, four at 1 MHz
* ----------------------------------------------------------------------------
.csparam rng_known  = {rng == 0 || rng == 1 || rng == 2}
.csparam tune_built = {tune == 0}
.csparam slices     = {rng == 1 ? 4 : rng == 2 ? 2 : 1}
Venable1    en1       0         {vdd * (rng == 1 || rng == 2)}
Venable2    en2       0         {vdd * (rng == 1)}

* ----------------------------------------------------------------------------
* Held outputs: gm, droop, input capacitance, saturation
* ----------------------------------------------------------------------------
Vdiff_a     dpa       cmi       dc 0 ac 0.5
Ediff_a     dna       cmi       dpa cmi -1
Vcin_p      dpa       ina_p     0
Vcin_n      dna       ina_n     0
Vout_ap     outa_p    0         0.9
Vout_an     outa_n    0         0.9
Ib_a        vbias     iba       {ibias}
xdut        ina_p ina_n outa_p outa_n outa_p outa_n vcm cmfba iba en1 en2 vdd_a 0 lowbq_gm

* ----------------------------------------------------------------------------
* Free outputs: Rout, output capacitance, supply current
* ----------------------------------------------------------------------------
Iout_bp     0         outb_p    dc 0 ac 1
Iout_bn     outb_n    0         dc 0 ac 1
Ib_b        vbias     ibb       {ibias}
xb          cmi cmi outb_p outb_n outb_p outb_n vcm cmfbb ibb en1 en2 vdd_b 0 lowbq_gm

* ----------------------------------------------------------------------------
* Input noise
* ----------------------------------------------------------------------------
Vdiff_c     dvc       0         dc 0 ac 1
Ediff_cp    inc_p     cmi       dvc 0 0.5
Ediff_cn    inc_n     cmi       dvc 0 -0.5
Ib_c        vbias     ibc       {ibias}
xc          inc_p inc_n outc_p outc_n outc_p outc_n vcm cmfbc ibc en1 en2 vdd 0 lowbq_gm
Cload_cp    outc_p    0         1p
Cload_cn    outc_n    0         1p

* ----------------------------------------------------------------------------
* Common-mode loop, V1 load
* ----------------------------------------------------------------------------
* The three V1 cells share one CMFB node, and only x1a senses V1. Each side
* of V1 carries four 19.8 x 19.8 um MIM units to vss and the wire estimate.
Vinj_1p     sen1_p    v1_p      dc 0 ac 1
Vinj_1n     sen1_n    v1_n      dc 0 ac 1
Cload_1p    v1_p      0         3.4p
Cload_1n    v1_n      0         3.4p
Ib_1a       vbias     ib1a      {ibias}
Ib_1b       vbias     ib1b      {ibias}
Ib_1c       vbias     ib1c      {ibias}
Ib_1d       vbias     ib1d      {ibias}
Ib_1e       vbias     ib1e      {ibias}
x1a         cmi cmi v1_p v1_n sen1_p sen1_n vcm cmfb1 ib1a en1 en2 vdd 0 lowbq_gm
x1b         cmi cmi v1_p v1_n vcm vcm vcm cmfb1 ib1b en1 en2 vdd 0 lowbq_gm
x1c         cmi cmi v1_p v1_n vcm vcm vcm cmfb1 ib1c en1 en2 vdd 0 lowbq_gm
x1d         v1_p v1_n out1d_p out1d_n out1d_p out1d_n vcm cmfb1d ib1d en1 en2 vdd 0 lowbq_gm
x1e         v1_p v1_n out1e_p out1e_n out1e_p out1e_n vcm cmfb1e ib1e en1 en2 vdd 0 lowbq_gm
Cload_1dp   out1d_p   0         1p
Cload_1dn   out1d_n   0         1p
Cload_1ep   out1e_p   0         1p
Cload_1en   out1e_n   0         1p

* ----------------------------------------------------------------------------
* Common-mode loop, V2 load
* ----------------------------------------------------------------------------
Vinj_2p     sen2_p    v2_p      dc 0 ac 1
Vinj_2n     sen2_n    v2_n      dc 0 ac 1
Cload_2p    v2_p      0         2.5p
Cload_2n    v2_n      0         2.5p
Ib_2a       vbias     ib2a      {ibias}
Ib_2b       vbias     ib2b      {ibias}
x2a         cmi cmi v2_p v2_n sen2_p sen2_n vcm cmfb2 ib2a en1 en2 vdd 0 lowbq_gm
x2b         v2_p v2_n out2b_p out2b_n out2b_p out2b_n vcm cmfb2b ib2b en1 en2 vdd 0 lowbq_gm
Cload_2bp   out2b_p   0         1p
Cload_2bn   out2b_n   0         1p

.control
set num_threads=1

* refusals
* An unknown range or a tune other than 0 stops the run before any analysis
* and any figure. signoff voids a run on its Error line.
if rng_known = 0
  echo "Error: rng is not 0, 1 or 2; gm_cell.sp knows no other range"
  quit 1
end
if tune_built = 0
  echo "Error: tune is not 0; gm_cell.sp runs lowbq_gm alone, from its own ib, and has no tuning mode"
  quit 1
end

* operating point
op
let idd_ua  = -i(vsupply_b)*1e6
let vib_v   = v(ibb)
let vout_cm = (v(outb_p)+v(outb_n))/2
echo "idd_ua = $&idd_ua"
echo "vib_v = $&vib_v"
echo "vout_cm_v = $&vout_cm"

* saturation margins
* The devices of the enabled slices, then the shared bias, replica and CMFB
* devices. The enable switches and the compensation device are left out.
let sat_min_mv = 1e3
foreach slice 0 1 2 3
  if $slice >= slices
    break
  end
  foreach device xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8 xm4.msky130_fd_pr__nfet_01v8 xm19.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__pfet_01v8_lvt xm6.msky130_fd_pr__pfet_01v8_lvt xm7.msky130_fd_pr__pfet_01v8_lvt xm8.msky130_fd_pr__pfet_01v8_lvt
    let margin = 1e3*(abs(@m.xdut.xslice{$slice}.{$device}[vds])-abs(@m.xdut.xslice{$slice}.{$device}[vdsat]))
    if margin < sat_min_mv
      let sat_min_mv = margin
    end
  end
end
foreach device xm10.msky130_fd_pr__nfet_01v8 xm11.msky130_fd_pr__nfet_01v8 xm12.msky130_fd_pr__pfet_01v8_lvt xm13.msky130_fd_pr__nfet_01v8 xm18.msky130_fd_pr__nfet_01v8 xm14.msky130_fd_pr__nfet_01v8_lvt xm24.msky130_fd_pr__nfet_01v8_lvt xm15.msky130_fd_pr__pfet_01v8_lvt xm16.msky130_fd_pr__pfet_01v8_lvt xm40.msky130_fd_pr__nfet_01v8_lvt xm41.msky130_fd_pr__nfet_01v8_lvt xm42.msky130_fd_pr__nfet_01v8_lvt xm43.msky130_fd_pr__nfet_01v8_lvt xm44.msky130_fd_pr__nfet_01v8 xm45.msky130_fd_pr__nfet_01v8 xm46.msky130_fd_pr__pfet_01v8_lvt xm47.msky130_fd_pr__pfet_01v8_lvt
  let margin = 1e3*(abs(@m.xdut.{$device}[vds])-abs(@m.xdut.{$device}[vdsat]))
  if margin < sat_min_mv
    let sat_min_mv = margin
  end
end
let tail_margin_mv = 1e3*(@m.xdut.xslice0.xm19.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xslice0.xm19.msky130_fd_pr__nfet_01v8[vdsat])
echo "sat_min_mv = $&sat_min_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* gm and droop
* The swept source carries half the differential input, hence the factor 2.
dc vdiff_a -0.06 0.06 0.001
let iod = i(vout_ap)-i(vout_an)
let gd  = deriv(iod)/2
meas dc g_zero find gd at=0
meas dc g_plus find gd at=0.05
meas dc g_minus find gd at=-0.05
let gm_us     = g_zero*1e6
let droop_pct = 100*(1-(g_plus+g_minus)/(2*g_zero))
echo "gm_us = $&gm_us"
echo "droop_pct = $&droop_pct"

* output and input
ac dec 20 0.1 1g
let zse_re = real((v(outb_p)-v(outb_n))/2)
let yse_im = imag(2/(v(outb_p)-v(outb_n)))
let yin_im = imag(i(vcin_p))
meas ac rout_ohm find zse_re at=10
meas ac yse_at find yse_im at=10e6
meas ac yin_at find yin_im at=1e6
let rout_kohm = rout_ohm/1e3
let gain_a    = dc1.g_zero*rout_ohm
let cout_ff   = yse_at/(2*pi*10e6)/2*1e15
let cin_ff    = yin_at/(2*pi*1e6)*1e15
echo "rout_kohm = $&rout_kohm"
echo "gain_a = $&gain_a"
echo "cout_diff_ff = $&cout_ff"
echo "cin_diff_ff = $&cin_ff"

* common-mode loops
* Phase lag from DC, counted a whole turn down where it reads as a lead
define lag(phase, phase_dc, gain_dc) (gain_dc > 0) * ((phase - phase_dc) - 360 * ((phase - phase_dc) > 0)) - (gain_dc <= 0) * 360
let t1    = -(v(v1_p)+v(v1_n))/(v(sen1_p)+v(sen1_n))
let t1_db = db(t1)
let t1_ph = 180/pi*cph(t1)
meas ac f1_hz when t1_db=0
meas ac p1 find t1_ph at=f1_hz
let pm_v1_deg = 180+lag(p1, t1_ph[0], real(t1[0]))
let t2    = -(v(v2_p)+v(v2_n))/(v(sen2_p)+v(sen2_n))
let t2_db = db(t2)
let t2_ph = 180/pi*cph(t2)
meas ac f2_hz when t2_db=0
meas ac t2_dc find t2_db at=1
meas ac p2 find t2_ph at=f2_hz
let pm_v2_deg = 180+lag(p2, t2_ph[0], real(t2[0]))
echo "pm_v1_deg = $&pm_v1_deg"
echo "pm_v2_deg = $&pm_v2_deg"
echo "fu_v1_hz = $&f1_hz"
echo "fu_v2_hz = $&f2_hz"
echo "t_v2_dc_db = $&t2_dc"

* input noise
* Points 10 and 30 of this sweep fall at 1 kHz and 100 kHz.
noise v(outc_p,outc_n) vdiff_c dec 10 100 1e6
setplot noise1
let vn_1k_nv   = inoise_spectrum[10]*1e9
let vn_100k_nv = inoise_spectrum[30]*1e9
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
