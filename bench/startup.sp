* startup.sp  as_bias and as_satdet start-up after fast and slow supply ramps
.include ../ip/as_bias.spice
.include ../ip/as_satdet.spice
.include ../ip/as_pd.spice

* ============================================================================
* Supplies, one bias block and one detector block on each ramp
* ============================================================================
.param tfast=1u tslow=1m
VDDA  vdda  0 PWL(0 0 {tfast} {vdd})
VDDAS vddas 0 PWL(0 0 {tslow} {vdd})

XFAST vbn_gm  vbn_sw  vbp_sw  vbin  vpdb  vdda  0 as_bias
XSLOW vbn_gms vbn_sws vbp_sws vbins vpdbs vddas 0 as_bias

* holds at rest
XFSAT vpdb  vpdb  fsats fsati fidle vbn_gm  vbn_sw  vbp_sw  vbin  vpdb  vdda  0 as_satdet
XSSAT vpdbs vpdbs ssats ssati sidle vbn_gms vbn_sws vbp_sws vbins vpdbs vddas 0 as_satdet

* ============================================================================
* Unit mirror devices as current probes
* ============================================================================
VDGM  dgm  0 0.9
VDSW  dsw  0 0.9
VDGMS dgms 0 0.9
VDSWS dsws 0 0.9
XMGM  dgm  vbn_gm  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSW  dsw  vbn_sw  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGMS dgms vbn_gms 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWS dsws vbn_sws 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate loads of the consumers, estimated
CLGM  vbn_gm  0 2p
CLSW  vbn_sw  0 1p
CLGMS vbn_gms 0 2p
CLSWS vbn_sws 0 1p

* ============================================================================
* Shift loop currents
* ============================================================================
* The shift loop is read in its follower XLS2, which carries the loop resistor
* current, and in the shift copy XMSA.
.save i(VDGM) i(VDSW) i(VDGMS) i(VDSWS) v(vbin) v(vpdb)
.save @m.xfsat.xcore.xls2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xfsat.xcore.xmsa.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xssat.xcore.xls2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xssat.xcore.xmsa.msky130_fd_pr__pfet_01v8_lvt[id]
.control
tran 20n 1.1m 0 100n
let igm  = -i(VDGM)
let isw  = -i(VDSW)
let igms = -i(VDGMS)
let isws = -i(VDSWS)
let iloop  = abs(@m.xfsat.xcore.xls2.msky130_fd_pr__nfet_01v8_lvt[id])
let ishift = abs(@m.xfsat.xcore.xmsa.msky130_fd_pr__pfet_01v8_lvt[id])
let iloops  = abs(@m.xssat.xcore.xls2.msky130_fd_pr__nfet_01v8_lvt[id])
let ishifts = abs(@m.xssat.xcore.xmsa.msky130_fd_pr__pfet_01v8_lvt[id])
let nlast = length(time) - 1
let gm_end  = igm[nlast]
let sw_end  = isw[nlast]
let gms_end = igms[nlast]
let sws_end = isws[nlast]
let loop_end   = iloop[nlast]
let shift_end  = ishift[nlast]
let loops_end  = iloops[nlast]
let shifts_end = ishifts[nlast]

* last time any current is below 90 % of its final value
let low_fast = (igm lt 0.9*gm_end) + (isw lt 0.9*sw_end) + (iloop lt 0.9*loop_end) + (ishift lt 0.9*shift_end)
let low_slow = (igms lt 0.9*gms_end) + (isws lt 0.9*sws_end) + (iloops lt 0.9*loops_end) + (ishifts lt 0.9*shifts_end)
let low_sat_fast = (iloop lt 0.9*loop_end) + (ishift lt 0.9*shift_end)
let low_sat_slow = (iloops lt 0.9*loops_end) + (ishifts lt 0.9*shifts_end)
let sat_fast_us = (vecmax((low_sat_fast gt 0) * time) - 1u)*1e6
let sat_slow_us = (vecmax((low_sat_slow gt 0) * time) - 1m)*1e6
if sat_fast_us < 0
  let sat_fast_us = 0
end
if sat_slow_us < 0
  let sat_slow_us = 0
end
let t_fast = vecmax((low_fast gt 0) * time) - 1u
let t_slow = vecmax((low_slow gt 0) * time) - 1m
let worst = t_fast
if t_slow > worst
  let worst = t_slow
end
if worst < 0
  let worst = 0
end

let time_us  = worst*1e6
let fast_us  = t_fast*1e6
let slow_us  = t_slow*1e6
let i_gm_ua  = gm_end*1e6
let i_sw_ua  = sw_end*1e6
let i_satloop_ua = loop_end*1e6
let i_shift_ua   = shift_end*1e6
let vbin_v   = v(vbin)[nlast]
let vpdb_v   = v(vpdb)[nlast]
if gm_end > 1u and loop_end > 1u and loops_end > 1u
  print time_us fast_us slow_us sat_fast_us sat_slow_us i_gm_ua i_sw_ua i_satloop_ua i_shift_ua vbin_v vpdb_v
else
  echo "startup failed: no bias or shift loop current"
end
.endc
.end
