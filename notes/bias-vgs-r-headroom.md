# Vgs/R reference headroom at 1.62 V

The textbook Vgs/R loop, with the follower's drain in a regular PMOS diode, has no operating
point at ss and -40 C. A regular pfet_01v8 W=4 L=1 needs 1.28 V at 5 uA there, which leaves
0.34 V at its drain, below the 0.75 V source of the follower. The mirror and the follower were
moved to low-threshold devices (pfet_01v8_lvt W=64 L=2, nfet_01v8_lvt W=48 L=1). A first LVT
sizing still left the mirror output at 0.2 V of Vsd, and the unit current fell to 3.9 uA at
ss_cold. The wider follower and the L=2 mirror bring it to 4.4 uA, with I x R within 5 %.
