# HYS not raised in the model's .ac run

The first model_ac deck drove HYS high for its second sweep with `alter vhys dc = {vdd}`, which
the control language cannot read (the same trap as the test-path note). ngspice logged "no such
vector vdd" and the run failed before the sweep. HYS is now a behavioural source at {vdd} times a
control source, and the control section alters that source from 0 to 1, so the level follows the
corner's supply.
