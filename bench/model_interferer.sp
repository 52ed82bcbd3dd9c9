* alarmsense model bench: 20 MHz interferer in amplitude steps
.param tone=20e6 full=0.2
.include model_steps.sp
