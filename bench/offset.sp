* offset.sp  as_core decision offset and window at the hold nodes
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
XCORE vpdb vpdb gate_i gate_i hold_s hold_i cmp vbn_sw vbp_sw vdda 0 as_core

* I-side gate ramp, -15 to +15 mV and back at 0.2 mV/us
.param tstart=20u span=15m slope=200
VRAMP gate_i vpdb PWL(0 {-span} {tstart} {-span} {tstart+2*span/slope} {span} {tstart+4*span/slope} {-span})

* CMP load: the kit buffer that drives the logic
XBUF cmp 0 0 vdda vdda buf_x sky130_fd_sc_hd__buf_2
CBUF buf_x 0 5f

.save v(cmp) v(hold_s) v(hold_i) v(gate_i) v(vpdb) v(vdda)
.control
tran 50n 320u 0 200n

let t_up = -1
let t_dn = -1
let half = v(vdda)[length(time)-1]/2
meas tran t_up when v(cmp)=half rise=1 from=20u
meas tran t_dn when v(cmp)=half fall=1 from=170u
if t_up < 0 or t_dn < 0
  echo "offset failed: CMP did not flip both ways"
  quit
end

* gate offset at each flip
let gate = v(gate_i) - v(vpdb)
meas tran g_up find gate at=t_up
meas tran g_dn find gate at=t_dn

* follower gain from the ramp ends
meas tran h_lo find v(hold_i) at=20u
meas tran h_hi find v(hold_i) at=170u
meas tran r_lo find gate at=20u
meas tran r_hi find gate at=170u
let follower_gain = (h_hi - h_lo)/(r_hi - r_lo)

* hold difference at each flip
let diff = v(hold_i) - v(hold_s)
meas tran d_up find diff at=t_up
meas tran d_dn find diff at=t_dn

* CMP edges after start-up, two for a clean run
let late  = time gt 10u
let above = (v(cmp) gt half) * late
let last  = length(time) - 1
let nprev = last - 1
let after  = above[1,$&last]
let before = above[0,$&nprev]
let cmp_edges = mean(abs(after - before))*length(after)

let decision_mv = 1e3*follower_gain*(g_up + g_dn)/2
let window_mv   = 1e3*follower_gain*(g_up - g_dn)
let hold_diff_mv = 1e3*(d_up + d_dn)/2
print decision_mv window_mv follower_gain hold_diff_mv cmp_edges
.endc
.end
