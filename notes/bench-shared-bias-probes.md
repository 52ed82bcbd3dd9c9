# Stability probes coupled through a shared bias block

When the stability benches moved from ideal bias sources to as_bias, one as_bias fed
the three opened ladders of bench/stab_lpf.sp, and all three probes inject in the same
run. They then coupled through VBIN and VBN_GM, and the ladder margin read 83.6 degrees
instead of 63.9 degrees.

Fix: each opened circuit in bench/stab_lpf.sp and bench/stab_amp.sp has its own as_bias.
