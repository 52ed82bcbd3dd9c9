stab_satdet: shift loop of as_satdet, Tian probe
* ============================================================================
* stab_satdet.sp  phase margin of the as_satdet shift loop
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_satdet.spice
.include ../ip/as_pd.spice

* ============================================================================
* Detector core with its shift loop cut, holds at rest
* ============================================================================
* The cut has a series voltage probe (driver side a, loop input b) and a
* current probe into the driver side. Tian's method needs one run with each.
.param vsh=0 ish=0
VDDA vdda 0 {vdd}
XBIAS vbn_gm vbn_sw vbp_sw vbin vpdb vdda 0 as_bias
XSAT  vpdb vpdb sats sati idle vbn_gm vbn_sw vbp_sw vbin vpdb vsat vmin sh_a sh_b vdda 0 as_satdet_core
VPSH  sh_b sh_a DC 0 AC {vsh}
IPSH  0    sh_a DC 0 AC {ish}

.control
* voltage probe run, then current probe run
alterparam vsh=1
reset
ac dec 20 1k 1G
alterparam vsh=0
alterparam ish=1
reset
ac dec 20 1k 1G

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(a)/v(b), Ti = i(a)/i(b)
let tv_sh = -ac1.v(sh_a)/ac1.v(sh_b)
let ib_sh = -ac2.i(vpsh)
let ti_sh = (1 - ib_sh)/ib_sh
let t_sh  = (tv_sh*ti_sh - 1)/(tv_sh + ti_sh + 2)

setplot ac2
let freq = real(frequency)
let mag_sh = db(t_sh)
let ph_sh = 180*cph(t_sh)/pi

* A loop that starts inverted or never crosses 0 dB has no margin to read.
let f_sh = -1
meas ac f_sh when mag_sh=0 fall=1
meas ac dc_sh find mag_sh at=1k
meas ac dcph_sh find ph_sh at=1k
if f_sh < 0
  echo "stab_satdet failed: the shift loop gain never crosses 0 dB"
  quit
end
let above = (mag_sh gt 0)*(freq gt 1.1*f_sh)
if vecmax(above) > 0
  echo "stab_satdet failed: the shift loop gain rises back through 0 dB"
  quit
end
if abs(dcph_sh) > 10
  echo "stab_satdet failed: the shift loop is not negative feedback at 1 kHz"
  quit
end
meas ac p_sh find ph_sh at=f_sh

let pm_satdet_deg = 180 + p_sh
let ugf_satdet_mhz = f_sh/1e6
let dc_satdet_db = dc_sh
print dc_satdet_db ugf_satdet_mhz pm_satdet_deg
.endc
.end
