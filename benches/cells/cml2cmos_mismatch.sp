cml2cmos_mismatch: converter delay spread over fixed-seed mismatch samples, from cellsim --seed
.include corner.spice
.include cells.spice
.param samples=1
.include case.spice
.csparam seed={seed}
.csparam samples={samples}
* supplies and bias
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vref ref 0 {vdd}
iref ref vbn 50u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u mm_ok=0
itail vdda vtail 150u
xtaildiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 mm_ok=0
xswing vtail vpl vdda 0 cml_swing

* line cell with its mismatch off
* A copy of circuits/cml_cell.spice whose devices carry mm_ok=0, so that the first converter's
* spread is its own. Keep it in step with the cell.
.subckt cml_cell_nominal inp inn outp outn vtail vpl vdda vss
xq1 outn inp tail vss npn13G2 Nx=1 le=0.96u selft=0 mm_ok=0
xq2 outp inn tail vss npn13G2 Nx=1 le=0.96u selft=0 mm_ok=0
xtail tail vtail vss vss sg13_hv_nmos w=10u l=0.5u ng=2 mm_ok=0
xload1 outp vpl vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4 mm_ok=0
xload2 outn vpl vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4 mm_ok=0
xshunt1 vdda outp vss rppd w=1u l=22u mm_ok=0
xshunt2 vdda outn vss rppd w=1u l=22u mm_ok=0
xcap1 outp vdda cap_cmim w=3.15u l=3.2u mm_ok=0
xcap2 outn vdda cap_cmim w=3.15u l=3.2u mm_ok=0
.ends cml_cell_nominal

* source
vsrc_p src_p 0 pulse({vdd-0.3} {vdd} 0.2n 30p 30p 470p 1n)
vsrc_n src_n 0 pulse({vdd} {vdd-0.3} 0.2n 30p 30p 470p 1n)

* converter on nominal cells
xcell1 src_p src_n mid_p mid_n vtail vpl vdda 0 cml_cell_nominal
xcell2 mid_p mid_n inp inn vtail vpl vdda 0 cml_cell_nominal
xcell3 inp inn end_p end_n vtail vpl vdda 0 cml_cell_nominal
cwire_p inp 0 3f
cwire_n inn 0 3f
xconv inp inn out aux vbn vdda vddl 0 cml2cmos
cout out 0 7f
caux aux 0 10f

* converter on cells with their own mismatch
xlcell1 src_p src_n lmid_p lmid_n vtail vpl vdda 0 cml_cell
xlcell2 lmid_p lmid_n linp linn vtail vpl vdda 0 cml_cell
xlcell3 linp linn lend_p lend_n vtail vpl vdda 0 cml_cell
clwire_p linp 0 3f
clwire_n linn 0 3f
xlconv linp linn lout laux vbn vdda vddl 0 cml2cmos
clout lout 0 7f
claux laux 0 10f

* samples
* Delays are taken from each converter's own pin crossing. mc_source draws every device again
* from the seed set before it, so sample N gives the same delays in any run that reaches it.
.control
let count = 0
let own_sum = 0
let own_squares = 0
let line_sum = 0
let line_squares = 0
let sample = 0
while sample < samples
  let draw = seed + sample
  setseed $&draw
  mc_source
  set value = -1
  set lvalue = -1
  tran 2p 4.5n
  let half = v(vddl)[0] / 2
  let vd = v(inp) - v(inn)
  meas tran in_rise when vd=0 rise=3
  meas tran out_rise when v(out)=$&half rise=1 td=$&in_rise
  let vld = v(linp) - v(linn)
  meas tran lin_rise when vld=0 rise=3
  meas tran lout_rise when v(lout)=$&half rise=1 td=$&lin_rise
  let delay = (out_rise - in_rise) * 1e12
  let ldelay = (lout_rise - lin_rise) * 1e12
  set value = $&delay
  set lvalue = $&ldelay
  setplot const
  echo sample $&draw delay_ps $value with_cells_ps $lvalue
  if $value > 0
    if $lvalue > 0
      let count = count + 1
      let own_sum = own_sum + $value
      let own_squares = own_squares + $value * $value
      let line_sum = line_sum + $lvalue
      let line_squares = line_squares + $lvalue * $lvalue
    end
  end
  destroy all
  let sample = sample + 1
end

* A sample whose operating point or transient fails is left out and counted.
let failed_samples = samples - count
let delay_mean_ps = own_sum / count
let with_cells_mean_ps = line_sum / count
if count > 1
  let delay_sigma_ps = sqrt((own_squares - count * delay_mean_ps * delay_mean_ps) / (count - 1))
  let with_cells_sigma_ps = sqrt((line_squares - count * with_cells_mean_ps * with_cells_mean_ps) / (count - 1))
  print failed_samples delay_mean_ps delay_sigma_ps with_cells_mean_ps with_cells_sigma_ps
else
  print failed_samples delay_mean_ps with_cells_mean_ps
end
.endc
.end
