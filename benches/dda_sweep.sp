* DDA and bias sweep
.include cells/hatba_cmfb.spice
.include cells/hatba_bias.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

.param vdd=1.8
.param vocm=0.7
.param vo1=0.9

* supplies and pins
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 {vdd}
vvocm vocm 0 {vocm}

* output common mode and differential
vcm cm 0 {vocm}
vdiffp outp cm 0
vdiffn cm outn 0

* blocks under test
xbias ibias en lp enb vbn vbp vdd 0 hatba_bias
xdda outp outn vocm vcmfb vbn en vdd 0 hatba_cmfb

* enb wire to the gain stage's clamps
cw_enb enb 0 10f

* stage-1 load shares with their drains held at the o1 level
xcmfbp o1p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xcmfbn o1n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xfixp f1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74
xfixn f1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74
vo1p o1p 0 {vo1}
vo1n o1n 0 {vo1}
vf1p f1p 0 {vo1}
vf1n f1n 0 {vo1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6

* check the bias lines enabled
echo "checking the bias lines"
op
set supply = $&v(vdd)
let supply_v = v(vdd)
let vbn_error_mv = 1000 * abs(v(vbn) - v(ibias))
let fixed_ua = 1e6 * i(vf1p)
let bias_block_ua = 1e6 * (@ibias[dc] + @m.xbias.xleg.msky130_fd_pr__nfet_01v8[id])
let dda_tail_ua = 1e6 * (@m.xdda.xtailsp.msky130_fd_pr__nfet_01v8[id] + @m.xdda.xtailrp.msky130_fd_pr__nfet_01v8[id] + @m.xdda.xtailsn.msky130_fd_pr__nfet_01v8[id] + @m.xdda.xtailrn.msky130_fd_pr__nfet_01v8[id])
let vbn_v = v(vbn)
let vbp_v = v(vbp)
print supply_v vbn_error_mv vbn_v vbp_v fixed_ua bias_block_ua dda_tail_ua

* check them disabled
alter ven dc=0
op
let vbn_off_mv = 1000 * v(vbn)
let vbp_off_mv = 1000 * (v(vdd) - v(vbp))
let vcmfb_off_mv = 1000 * (v(vdd) - v(vcmfb))
let ibias_off_headroom_mv = 1000 * (v(vdd) - v(ibias))
print vbn_off_mv vbp_off_mv vcmfb_off_mv ibias_off_headroom_mv
alter ven dc=$supply

* sweep the common mode at zero differential
* The crossover assumes the share current works into the 2.47 pF Miller capacitor.
echo "sweeping the output common mode"
dc vcm 0 1.2 0.005
let share = 1e6 * i(vo1p)
let slope = 1e6 * deriv(i(vo1p))
meas dc share_ua find share at=0.7
meas dc gm_cm_us find slope at=0.7
meas dc share_at_zero_ua find share at=0
let share_at_max_ua = share[length(share) - 1]
let min_slope_us = vecmin(slope)
let cm_crossover_mhz = gm_cm_us * 1e-6 / (2 * 3.14159265 * 2.47e-12) / 1e6
print share_at_max_ua min_slope_us cm_crossover_mhz
wrdata dda_sweep_zero.dat share slope
set share_zero = $&share_ua
set gm_zero = $&gm_cm_us

* sweep it with outp 0.4 V above outn
alter vdiffp dc=0.2
alter vdiffn dc=0.2
dc vcm 0 1.2 0.005
let share = 1e6 * i(vo1p)
let slope = 1e6 * deriv(i(vo1p))
meas dc share_pos_ua find share at=0.7
meas dc gm_cm_pos_us find slope at=0.7
let cm_error_pos_mv = 1000 * (share_pos_ua - $share_zero) / $gm_zero
let swing_gain_pos = gm_cm_pos_us / $gm_zero
let min_slope_pos_us = vecmin(slope)
print cm_error_pos_mv swing_gain_pos min_slope_pos_us
wrdata dda_sweep_pos.dat share slope
set error_pos = $&cm_error_pos_mv

* sweep it with outp 0.4 V below outn
alter vdiffp dc=-0.2
alter vdiffn dc=-0.2
dc vcm 0 1.2 0.005
let share = 1e6 * i(vo1p)
let slope = 1e6 * deriv(i(vo1p))
meas dc share_neg_ua find share at=0.7
meas dc gm_cm_neg_us find slope at=0.7
let cm_error_neg_mv = 1000 * (share_neg_ua - $share_zero) / $gm_zero
let swing_gain_neg = gm_cm_neg_us / $gm_zero
let min_slope_neg_us = vecmin(slope)
let errors = vector(2)
let errors[0] = abs($error_pos)
let errors[1] = abs(cm_error_neg_mv)
let cm_error_mv = vecmax(errors)
print cm_error_neg_mv swing_gain_neg min_slope_neg_us cm_error_mv
wrdata dda_sweep_neg.dat share slope

* measure the CM gain with each pair at +/-0.3 V
alter vdiffp dc=0.3
alter vdiffn dc=0.3
dc vcm 0.69 0.71 0.01
let share = 1e6 * i(vo1p)
let range_gain_ratio = (share[2] - share[0]) / 0.02 / $gm_zero
print range_gain_ratio

* find the vcmfb pole from the common mode to a share
echo "finding the vcmfb pole"
alter vdiffp dc=0
alter vdiffn dc=0
alter vcm dc=0.7
alter vcm ac=1
ac dec 40 1e5 1e10
let share_db = db(i(vo1p) / i(vo1p)[0])
let share_deg = 180 / 3.14159265 * cph(i(vo1p) / i(vo1p)[0])
meas ac cm_pole_hz when share_db=-3
meas ac phase_20mhz_deg find share_deg at=20e6
alter vcm ac=0

* check the margins with outp at 0.9 V (high) and at 0.5 V (low)
echo "checking vds - vdsat at full scale"
set min_margin = 1e9
set min_source = 1e9
set tag = high
foreach state 0.2 -0.2
  alter vcm dc=0.7
  alter vdiffp dc=$state
  alter vdiffn dc=$state
  op
  let margin_sensep_$tag = 1000 * (abs(@m.xdda.xsensep.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdda.xsensep.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
  let margin_sensen_$tag = 1000 * (abs(@m.xdda.xsensen.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdda.xsensen.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
  let margin_refp_$tag = 1000 * (abs(@m.xdda.xrefp.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdda.xrefp.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
  let margin_refn_$tag = 1000 * (abs(@m.xdda.xrefn.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdda.xrefn.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
  let margin_tailsp_$tag = 1000 * (abs(@m.xdda.xtailsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdda.xtailsp.msky130_fd_pr__nfet_01v8[vdsat]))
  let margin_tailsn_$tag = 1000 * (abs(@m.xdda.xtailsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdda.xtailsn.msky130_fd_pr__nfet_01v8[vdsat]))
  let margin_tailrp_$tag = 1000 * (abs(@m.xdda.xtailrp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdda.xtailrp.msky130_fd_pr__nfet_01v8[vdsat]))
  let margin_tailrn_$tag = 1000 * (abs(@m.xdda.xtailrn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdda.xtailrn.msky130_fd_pr__nfet_01v8[vdsat]))
  let margin_load_$tag = 1000 * (abs(@m.xdda.xload.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdda.xload.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margin_refload_$tag = 1000 * (abs(@m.xdda.xrefload.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdda.xrefload.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margin_ref_$tag = 1000 * (abs(@m.xbias.xref.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xref.msky130_fd_pr__nfet_01v8[vdsat]))
  let margin_leg_$tag = 1000 * (abs(@m.xbias.xleg.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xleg.msky130_fd_pr__nfet_01v8[vdsat]))
  let margin_vbp_$tag = 1000 * (abs(@m.xbias.xvbp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xvbp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margin_share_$tag = 1000 * (abs(@m.xcmfbp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfbp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margin_fixed_$tag = 1000 * (abs(@m.xfixp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfixp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margins = vector(15)
  let margins[0] = margin_sensep_$tag
  let margins[1] = margin_sensen_$tag
  let margins[2] = margin_refp_$tag
  let margins[3] = margin_refn_$tag
  let margins[4] = margin_tailsp_$tag
  let margins[5] = margin_tailsn_$tag
  let margins[6] = margin_tailrp_$tag
  let margins[7] = margin_tailrn_$tag
  let margins[8] = margin_load_$tag
  let margins[9] = margin_refload_$tag
  let margins[10] = margin_ref_$tag
  let margins[11] = margin_leg_$tag
  let margins[12] = margin_vbp_$tag
  let margins[13] = margin_share_$tag
  let margins[14] = margin_fixed_$tag
  let sources = vector(4)
  let sources[0] = v(xdda.sp1)
  let sources[1] = v(xdda.sn1)
  let sources[2] = v(xdda.sp2)
  let sources[3] = v(xdda.sn2)
  let state_margin = vecmin(margins)
  let state_source = vecmin(sources)
  let sense_drain_v_$tag = v(vcmfb)
  let ref_drain_v_$tag = v(xdda.refload)
  let sense_source_p_v_$tag = v(xdda.sp1)
  let sense_source_n_v_$tag = v(xdda.sn1)
  print margin_sensep_$tag margin_sensen_$tag margin_refp_$tag margin_refn_$tag margin_tailsp_$tag
  print margin_tailsn_$tag margin_tailrp_$tag margin_tailrn_$tag margin_load_$tag margin_refload_$tag
  print margin_ref_$tag margin_leg_$tag margin_vbp_$tag margin_share_$tag margin_fixed_$tag
  print sense_drain_v_$tag ref_drain_v_$tag sense_source_p_v_$tag sense_source_n_v_$tag
  if state_margin < $min_margin
    set min_margin = $&state_margin
  end
  if state_source < $min_source
    set min_source = $&state_source
  end
  set tag = low
end
echo "min_margin_mv = $min_margin"
echo "min_native_source_v = $min_source"
.endc
.end
