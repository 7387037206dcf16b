* pfd: pulse widths, overlap, reset cycle and first comparison after enable
.include corner.spice
.include cells.spice

.param offset=0
.param enable_time=2.43n
.param line=1n

vsupply vddl 0 {vlogic}

* converter-like drivers, 30 ps edges through 200 Ohm
vref ref_source 0 pulse(0 {vlogic} 0.1n 30p 30p 470p 1n)
rref ref_source ref 200
vfb fb_source 0 pulse(0 {vlogic} {0.1n+line+offset} 30p 30p 470p 1n)
rfb fb_source fb 200
ven en_source 0 pulse(0 {vlogic} {enable_time} 30p 30p 100n 200n)
ren en_source en 200

xpfd ref fb en up upb dn dnb vddl 0 pfd

* the pump as load, tail biased as in the line at 150 uA
vdda vdda 0 {vdd}
itail vdda vtail 150u
xdiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2
vctl ctl 0 0.6
xpump up upb dn dnb ctl vtail vddl 0 pump

* the latch outputs need a start for the transient's operating point
.nodeset v(up)=0 v(dn)=0 v(upb)={vlogic} v(dnb)={vlogic}

.control
* zero offset: overlap and reset cycle at cycle 8
tran 1p 10n 0 1p
meas tran supply find v(vddl) at=1n
let half = supply/2
set half = "$&half"
let t_ref = -1
let t_fb = -1
let t_upb_fall = -1
let t_upb_rise = -1
let t_dn_rise = -1
let t_dn_fall = -1
let t_up_rise = -1
let t_up_fall = -1
let t_dnb_fall = -1
let t_dnb_rise = -1
let t_reset_fall = -1
meas tran t_ref when v(ref)=$half rise=1 td=7.8n
meas tran t_fb when v(fb)=$half rise=1 td=7.8n
meas tran t_up_rise when v(up)=$half rise=1 td=7.8n
meas tran t_up_fall when v(up)=$half fall=1 td=7.8n
meas tran t_upb_fall when v(upb)=$half fall=1 td=7.8n
meas tran t_upb_rise when v(upb)=$half rise=1 td=7.8n
meas tran t_dnb_fall when v(dnb)=$half fall=1 td=7.8n
meas tran t_dnb_rise when v(dnb)=$half rise=1 td=7.8n
meas tran t_dn_rise when v(dn)=$half rise=1 td=7.8n
meas tran t_dn_fall when v(dn)=$half fall=1 td=7.8n
meas tran t_reset_fall when v(xpfd.reset)=$half fall=1 td=7.8n

* overlap of the two on-switch drives (upb low, dn high), and the reset cycle with recovery
let overlap_ps = (min(t_upb_rise, t_dn_fall) - max(t_upb_fall, t_dn_rise))*1e12
let later_input = max(t_ref, t_fb)
let reset_ps = (t_reset_fall - later_input)*1e12

* handover of each switch pair at mid-rail, on drive against off drive, at the start and the end
let up_start_ps = (t_upb_fall - t_up_rise)*1e12
let up_end_ps = (t_upb_rise - t_up_fall)*1e12
let dn_start_ps = (t_dn_rise - t_dnb_fall)*1e12
let dn_end_ps = (t_dn_fall - t_dnb_rise)*1e12
print overlap_ps reset_ps up_start_ps up_end_ps dn_start_ps dn_end_ps
if overlap_ps < 60 or overlap_ps > 120 or reset_ps > 500
  echo "overlap or reset cycle failed its window"
end

* opening of the PFD after the enable edge
let t_open = -1
let t_sample = -1
meas tran t_open when v(xpfd.reset)=$half fall=1 td=2.43n
meas tran t_sample when v(ref)=$half rise=1 td=2.43n
let open_ps = (t_open - t_sample)*1e12
print open_ps

* offsets: steady widths of the on-switch drives, and the first pulses after enable
foreach case 5p 20p -20p 200p -200p
  alterparam offset=$case
  reset
  tran 1p 10n 0 1p
  let up_ps = -1
  let dn_ps = -1
  let first_up_ps = -1
  let first_dn_ps = -1
  meas tran up_ps trig v(upb) val=$half fall=1 td=7.8n targ v(upb) val=$half rise=1 td=7.8n
  meas tran dn_ps trig v(dn) val=$half rise=1 td=7.8n targ v(dn) val=$half fall=1 td=7.8n
  meas tran first_up_ps trig v(upb) val=$half fall=1 td=2.43n targ v(upb) val=$half rise=1 td=2.43n
  meas tran first_dn_ps trig v(dn) val=$half rise=1 td=2.43n targ v(dn) val=$half fall=1 td=2.43n
  let up_ps = up_ps*1e12
  let dn_ps = dn_ps*1e12
  let first_up_ps = first_up_ps*1e12
  let first_dn_ps = first_dn_ps*1e12
  let gain = (up_ps - dn_ps)/($case*1e12)
  echo "fb offset $case"
  print up_ps dn_ps gain first_up_ps first_dn_ps
end
.endc
.end
