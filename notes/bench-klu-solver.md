# The KLU solver slowed the threshold bench

The channel's configuration was given `klu` in its ngspice options, to cut CI time. The block
benches gave the same figures with it at tt, and the step bench ran, but in the clean-clone CI
run the six threshold runs had each taken more than 38 CPU minutes after 55 minutes and had not
finished, where one such run took about 24 CPU minutes on a loaded machine with the default
solver. The rising run's deck at tt, cut to an 8 us stop and run with the CI's own init file,
took 99 s of CPU with the default sparse solver and had not finished after 300 s with KLU.

Fix: the configuration uses the default sparse solver again. That CI run was stopped, and the
figures of the README come from a run without KLU.
