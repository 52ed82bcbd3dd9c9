* alarmsense model bench: 5 MHz carrier in amplitude steps
.param tone=5e6 full=0.1
.include model_steps.sp
