* core_tran.sp  as_core decisions, bleed slope and droop settling
.include ../ip/as_bias.spice
.include ../ip/as_pd.spice
.include ../ip/as_preamp.spice
.include ../ip/as_schmitt.spice
.include ../ip/as_core.spice

* ============================================================================
* Supply, bias and core
* ============================================================================
VDDA vdda 0 PWL(0 0 1u {vdd})
XBIAS vbn_gm vbn_sw vbp_sw vbin vpdb vdda 0 as_bias
XCORE insp insn inip inin hold_s hold_i cmp vbn_sw vbp_sw vdda 0 as_core

* buffer input, as in sky130_fd_sc_hd__buf_2
XLN buf_x cmp 0    0    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP buf_x cmp vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86

* hold-node load of the saturation detector, estimated
CSATS hold_s 0 0.1p
CSATI hold_i 0 0.1p

* ============================================================================
* Amplifier-like drive: 5 kOhm, 1 pF MIM onto VPDB, 400 kOhm bias resistor
* ============================================================================
* Generator amplitudes are 10 % above the wanted gate level to make up for
* the divider of the coupling capacitor and the follower gate.
.param gen=1.1 ps=250m plo=150m phi=330m tup=20u tdown=40u
.param ki=0.752 kc=0.2667

* S side, 5 MHz
VSP gsp 0 SIN(0.9 {gen*ps} 5Meg 0 0 0)
VSN gsn 0 SIN(0.9 {gen*ps} 5Meg 0 0 180)

* I side, 20 MHz interferer with the carrier at C-I = -9 dB, stepped up and down
VIP1 gip  gip1 SIN(0   {gen*ki*plo}       20Meg 0       0 0)
VIP2 gip1 gip2 SIN(0   {gen*kc*plo}       5Meg  0       0 0)
VIP3 gip2 gip3 SIN(0   {gen*ki*(phi-plo)} 20Meg {tup}   0 0)
VIP4 gip3 gip4 SIN(0   {gen*kc*(phi-plo)} 5Meg  {tup}   0 0)
VIP5 gip4 gip5 SIN(0   {gen*ki*(plo-phi)} 20Meg {tdown} 0 0)
VIP6 gip5 0    SIN(0.9 {gen*kc*(plo-phi)} 5Meg  {tdown} 0 0)
VIN1 gin  gin1 SIN(0   {gen*ki*plo}       20Meg 0       0 180)
VIN2 gin1 gin2 SIN(0   {gen*kc*plo}       5Meg  0       0 180)
VIN3 gin2 gin3 SIN(0   {gen*ki*(phi-plo)} 20Meg {tup}   0 180)
VIN4 gin3 gin4 SIN(0   {gen*kc*(phi-plo)} 5Meg  {tup}   0 180)
VIN5 gin4 gin5 SIN(0   {gen*ki*(plo-phi)} 20Meg {tdown} 0 180)
VIN6 gin5 0    SIN(0.9 {gen*kc*(plo-phi)} 5Meg  {tdown} 0 180)

* source resistance, coupling and bias, one set a gate
RSP gsp rsp 5k
RSN gsn rsn 5k
RIP gip rip 5k
RIN gin rin 5k
XCSP rsp insp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCSN rsn insn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCIP rip inip sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCIN rin inin sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRSP insp vpdb 0 sky130_fd_pr__res_high_po_0p35 l=400
XRSN insn vpdb 0 sky130_fd_pr__res_high_po_0p35 l=400
XRIP inip vpdb 0 sky130_fd_pr__res_high_po_0p35 l=400
XRIN inin vpdb 0 sky130_fd_pr__res_high_po_0p35 l=400

.save v(cmp) v(hold_s) v(hold_i) v(insp) v(inip) v(vpdb) v(vdda)
.control
tran 2n 60u 0 4n

let half = v(vdda)[length(time)-1]/2
let t_rise = -1
let t_fall = -1
let t_set  = -1
let t_25   = -1
let t_75   = -1
meas tran t_rise when v(cmp)=half rise=1 from=20u
meas tran t_fall when v(cmp)=half fall=1 from=40u
meas tran c_low  max v(cmp) from=12u to=20u
if t_rise < 0 or t_fall < 0
  echo "core_tran failed: CMP did not flip both ways"
  quit
end

* levels before and after the step down
meas tran hs_avg  avg v(hold_s) from=35u to=40u
meas tran hi_high avg v(hold_i) from=35u to=40u
meas tran hi_top  max v(hold_i) from=39.5u to=40u
meas tran hi_low  avg v(hold_i) from=55u to=60u
meas tran hi_env  max v(hold_i) from=55u to=60u
meas tran vp_avg  avg v(vpdb)   from=55u to=60u
meas tran gs_max  max v(insp)   from=55u to=60u
meas tran gi_max  max v(inip)   from=35u to=40u

* bleed slope over the middle half of the droop
let drop = hi_top - hi_env
let v25 = hi_top - 0.25*drop
let v75 = hi_top - 0.75*drop
meas tran t_25 when v(hold_i)=v25 fall=1 from=40u
meas tran t_75 when v(hold_i)=v75 fall=1 from=40u

* settled once the ripple top stays within 5 mV of its final value
let v_set = hi_env + 5m
meas tran t_set when v(hold_i)=v_set fall=last from=40u
if t_25 < 0 or t_75 < 0 or t_set < 0
  echo "core_tran failed: no droop found"
  quit
end

let slope_mv_us   = 1e-3*(v25 - v75)/(t_75 - t_25)
let pd_settle_us  = 1e6*(t_set - 40u)
let cmp_rise_us   = 1e6*(t_rise - 20u)
let cmp_fall_us   = 1e6*(t_fall - 40u)
let cmp_low_v     = c_low
let droop_mv      = 1e3*drop
let hold_s_mv     = 1e3*(hs_avg - vp_avg)
let hold_i_hi_mv  = 1e3*(hi_high - vp_avg)
let hold_i_lo_mv  = 1e3*(hi_low - vp_avg)
let gate_s_pk_mv  = 1e3*(gs_max - vp_avg)
let gate_i_pk_mv  = 1e3*(gi_max - vp_avg)
print slope_mv_us pd_settle_us cmp_rise_us cmp_fall_us cmp_low_v droop_mv
print hold_s_mv hold_i_hi_mv hold_i_lo_mv gate_s_pk_mv gate_i_pk_mv
.endc
.end
