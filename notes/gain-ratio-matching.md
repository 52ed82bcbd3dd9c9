# Gain ratio over mismatch

The threshold follows the gain ratio of the carrier path (filter and Amp_S at 5 MHz) over Amp_I at
20 MHz, and moves about 1.33 dB of C-I for each dB of ratio. The ratio bench measures that ratio in
.ac with each amplifier loaded by its detector, and its row holds the sigma over 30 mismatch
samples to 0.333 dB (3 sigma within 1 dB). Every figure below is from the schematic, from
`signoff sim signoff/alarmsense.toml ratio --corner tt --samples 30 --seed 7 -j 3`.

The table below gives the sigma of each part before and after the sizing.

| Commit | Ratio | Filter at 5 MHz | Amp_S at 5 MHz | Amp_I at 20 MHz |
|---|---|---|---|---|
| e4eecb9 (first cut) | 0.518 dB | 0.315 dB | 0.239 dB | 0.274 dB |
| 9ee9831 | 0.305 dB | 0.267 dB | 0.077 dB | 0.069 dB |
| 4aeaf4e (nu_s = 500) | 0.304 dB | 0.267 dB | 0.076 dB | 0.069 dB |

At 4aeaf4e the ratio's 3 sigma is 0.91 dB, and another draw (--seed 8) gave 0.297 dB of sigma.

## Amplifiers

Each amplifier's gain is four times its load over its degeneration, and the four is the ratio of
the output mirror XM3 to the feedback device XM2. At L=0.25 these had 0.6 and 2.5 um2 of gate,
where the kit's Vth mismatch (3.4 to 7.4 mV um) and a gm/Id near 10 give a few percent of current
ratio a side. The spread of each amplifier was tried against one group of devices at a time, with
four times the area:

| Change (both amplifiers) | Amp_S | Amp_I |
|---|---|---|
| none | 0.239 dB | 0.274 dB |
| mirrors W=5 and 20, L=0.5 | 0.135 dB | 0.128 dB |
| mirrors W=10 and 40, L=0.25 | 0.231 dB | 0.240 dB |
| mirrors W=2.5 and 10, L=0.5 | 0.119 dB | 0.115 dB |
| mirrors W=2.5 and 10, L=1 | 0.077 dB | 0.069 dB |
| followers W=16, L=1, with the L=0.5 mirrors | 0.140 dB | 0.128 dB |
| degeneration on 5.73 um poly, with the L=0.5 mirrors | 0.119 dB | 0.117 dB |

Width alone does not help because the device moves into weak inversion, where gm/Id rises as fast
as the mismatch falls. The mirrors are now W=2.5 and 10 at L=1, at the same finger width as before.
The longer gates cost bandwidth and raise the limited level (amp_ac and amp_tran benches):

| Figure | L=0.25 | L=1 |
|---|---|---|
| Amp_I bandwidth, tt | 145 MHz | 87 MHz (86.6 to 87.4 over the corners) |
| Amp_S bandwidth, tt | 21.2 MHz | 20.6 MHz |
| Amp_I gain at 20 MHz, tt | 17.07 dB | 16.83 dB |
| Amp_I limited level, tt | 520 mV | 558 mV (563 at ss_cold) |
| vsat_margin, ss_cold | 3.43 dB | 3.43 dB |
| hys_step, worst | 1.44 dB | 1.42 dB |

The bandwidth is set by the mirror pole and barely moves over the corners, so the 0.24 dB it takes
at 20 MHz is a fixed part of the ratio and is covered by the centring.

## Filter

The ladder's gain at 5 MHz is near Gm_in over the two terminations' Gm, and each cell's Gm follows
its tail current. The tails (W=2*units, L=1, mirrored from the bias block's L=1 diode) set most of
the spread. Four times the area of the pairs, the loads, the CMFB devices or any device of the input
cell changed nothing (0.31 to 0.32 dB). The tails are now L=2 with W=2.9*units, which keeps the
ladder current at 342 uA and the response of lpf_ac:

| lpf_ac figure, tt | first cut | tails at L=2 |
|---|---|---|
| gain at 5 MHz | -2.50 dB | -2.52 dB |
| ripple | 0.42 dB | 0.42 dB |
| fp | 6.55 MHz | 6.55 MHz |
| attenuation from 15.3 MHz | 35.4 dB | 35.3 dB |
| 20 MHz rejection | 40.8 dB | 40.9 dB |

An L=2 tail passes more current than the L=1 reference at one gate voltage, so W/L is below the
count of units. With W=4*units the ladder took 398 uA, fp rose to 7.35 MHz and the stopband fell
to 27 dB. Tails at L=3 (W=3.95*units) gave 0.248 dB but moved the gain at 5 MHz by -0.30 dB at
ss_cold and +0.31 dB at ff_hot against the first cut, because a tail of another length tracks
the L=1 reference less well over temperature. At L=2 the moves are -0.15 and +0.18 dB.

What remains of the filter's spread is mostly in the bias block. Four times the area of the
beta multiplier's devices (XMG1, XMG2A to D, XPG1 and XPG2) brought the filter to 0.207 dB and the
ratio to 0.214 dB in one trial. Scaling XMG1 and XMG2 alone to W=4, L=2 changed the ladder current
to 276 uA and the ripple at ss_cold to 10.6 dB, so the bias block was left as it was. Its
reference devices need a sizing of their own, with the ladder tails at the same length.

## Threshold over mismatch

Six samples of the threshold bench at tt (`signoff sim signoff/alarmsense.toml threshold
--corner tt --samples 6 --seed 7 -j 1`, schematic) are compared below with the six samples of the
first cut.

| Commit | nu_s | Rising threshold, least to greatest | Mean | Sigma | Mean +/- 3 sigma |
|---|---|---|---|---|---|
| first cut | 520 | -10.59 to -8.16 dB | not recorded | 0.95 dB | +/-2.9 dB, outside -11 to -7 dB |
| 35e0ac1 | 500 | -9.47 to -8.53 dB | -9.06 dB | 0.36 dB | -10.16 to -7.97 dB |

The sigma of 0.36 dB agrees with 1.33 times the ratio's 0.30 dB, so the detectors and the
comparator add little. With the corners (-8.53 dB at ss_cold, -9.47 dB at ff_hot) the 3-sigma
ends reach about -7.4 and -10.6 dB, which leaves about 0.4 dB to each limit rather than the aim
of 1 dB. The filter's tails and the bias block's reference are the next devices to size.

## Bias reference

The seed-7 draw above flattered the ratio. The row in CI takes signoff's own draw, where the same
design (c3c98de) gave 0.371 dB of sigma and missed the row's 0.333 dB. The first cut gave 0.565 dB
on that draw. The beta multiplier of as_bias now has four units in each device (XMG1 and XMG2A to
D at W=8 nf=4, XPG1 and XPG2 at W=128 nf=4) and four R_B units in parallel, so its current density
and VBN_GM are those of one unit and every mirror that copies VBN_GM is unchanged. The figures
below are from `signoff sim signoff/alarmsense.toml ratio --corner tt --samples 30 -j N`
(signoff's own draw, schematic).

| Commit | Ratio | Filter at 5 MHz | Amp_S at 5 MHz | Amp_I at 20 MHz |
|---|---|---|---|---|
| e4eecb9 (first cut) | 0.565 dB | 0.426 dB | 0.323 dB | 0.349 dB |
| c3c98de (mirrors and tails) | 0.371 dB | 0.371 dB | 0.077 dB | 0.080 dB |
| e344898 (bias reference) | 0.193 dB | 0.178 dB | 0.096 dB | 0.072 dB |

The startup bench gave i_gm_ua of 5.018, 3.086 and 7.393 uA at tt, ss_cold and ff_hot (5.018,
3.177 and 7.268 before), and the threshold bench -9.09, -8.72 and -9.28 dB (schematic, rising),
so nu_s stays at 500. Stability (53.5 deg worst) and rejection (40.1 dB worst) did not move.
