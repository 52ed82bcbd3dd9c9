* alarmsense model bench: one trial of the fitted model from MODE_LO
* ============================================================================
* model_trial.sp  one trial on the Verilog-A model
* ============================================================================
* The measuring script sets the parameters below and writes the model card of
* the fitted parameters into model_card.sp, beside the deck.
.param carrier=0.02 home_db=-3 trial_db=-9 gain=0
.include model_card.sp

* ---- interferer amplitude: home for 8 us, then the trial for 8 us ------------------
VAMP  ratio 0 PWL(0 {pow(10, -home_db/20)} 8u {pow(10, -home_db/20)} 8.02u {pow(10, -trial_db/20)})

* ---- source, open-circuit voltage ----------------------------------------------------
BIN   inp   0 V = {carrier} * (sin(2*pi*5e6*time) + v(ratio) * sin(2*pi*20e6*time))
VINN  inn   0 0
VHYS  hys   0 0
VGAIN gain  0 {gain}

NCH   inp inn hys gain hold_s hold_i cmp sat_s sat_i idle mode_hi channel

.tran 1n 16u 0 1n
.control
pre_osdi alarmsense.osdi
run
meas tran home_mean avg v(mode_hi) from=7u to=8u
meas tran mode_hi_mean avg v(mode_hi) from=15u to=16u
meas tran cmp_mean avg v(cmp) from=15u to=16u
meas tran hold_s_mean avg v(hold_s) from=15u to=16u
meas tran hold_i_mean avg v(hold_i) from=15u to=16u
meas tran idle_mean avg v(idle) from=15u to=16u
meas tran sat_s_mean avg v(sat_s) from=15u to=16u
if (home_mean > -1) & (mode_hi_mean > -1) & (cmp_mean > -1) & (hold_s_mean > 0) & (hold_i_mean > 0) & (idle_mean > -1) & (sat_s_mean > -1)
  let home_mode_hi = home_mean
  let trial_mode_hi = mode_hi_mean
  let trial_cmp = cmp_mean
  let trial_hold_s = hold_s_mean
  let trial_hold_i = hold_i_mean
  let trial_idle = idle_mean
  let trial_sat_s = sat_s_mean
  print home_mode_hi trial_mode_hi trial_cmp trial_hold_s trial_hold_i trial_idle trial_sat_s
else
  echo "model_trial: a measurement failed"
end
.endc
.end
