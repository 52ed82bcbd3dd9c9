* bias_op.sp  as_bias output currents, voltages and supply current
.include ../ip/as_bias.spice

* ============================================================================
* Supply and bias
* ============================================================================
VDDA vdda 0 PWL(0 0 1u {vdd})
VPRB vprb 0 PWL(0 0 1u {vdd})
XBIAS vbn_gm vbn_sw vbp_sw vbin vpdb vdda 0 as_bias

* unit mirror devices as current probes, PMOS probe on its own supply
VDGM dgm 0 0.9
VDSW dsw 0 0.9
VDBP dbp 0 0.9
XMGM dgm vbn_gm 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSW dsw vbn_sw 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP dbp vbp_sw vprb vprb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate loads of the consumers, estimated
CLGM vbn_gm 0 2p
CLSW vbn_sw 0 1p
CLBP vbp_sw 0 1p

.save i(VDGM) i(VDSW) i(VDBP) i(VDDA) v(vbn_gm) v(vbn_sw) v(vbp_sw) v(vbin) v(vpdb)
.control
tran 20n 40u
meas tran igm  avg i(VDGM)    from=35u to=40u
meas tran isw  avg i(VDSW)    from=35u to=40u
meas tran ibp  avg i(VDBP)    from=35u to=40u
meas tran idd  avg i(VDDA)    from=35u to=40u
meas tran vgm  avg v(vbn_gm)  from=35u to=40u
meas tran vsw  avg v(vbn_sw)  from=35u to=40u
meas tran vbp  avg v(vbp_sw)  from=35u to=40u
meas tran vbi  avg v(vbin)    from=35u to=40u
meas tran vpd  avg v(vpdb)    from=35u to=40u
let i_gm_ua   = -1e6*igm
let i_sw_ua   = -1e6*isw
let i_bp_ua   = 1e6*ibp
let i_bias_ua = -1e6*idd
let vbn_gm_v  = vgm
let vbn_sw_v  = vsw
let vbp_sw_v  = vbp
let vbin_v    = vbi
let vpdb_v    = vpd
print i_gm_ua i_sw_ua i_bp_ua i_bias_ua vbn_gm_v vbn_sw_v vbp_sw_v vbin_v vpdb_v
.endc
.end
