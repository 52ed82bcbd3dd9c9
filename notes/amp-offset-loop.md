# DC offset loop of as_amp

Each amplifier rests with a differential across its load string (XOP less XON) that comes
mostly from the followers' Vgs mismatch. The super source followers hold that mismatch across
the degeneration string, and the output mirrors copy the string current four times into the
loads. A slow loop inside as_amp_core now nulls the resting differential by moving the
followers' gate bias, in the manner of the DC offset cancellation of section 5.2.1 of "An
Interference Aware RF Receiver Front-End Design for WiMAX Applications". Every figure below
is from the schematic.

## 1. Failing case

The operating-point bench (bench/amp_offset.sp) holds both amplifiers as in the channel
(nu_s = 500, nu_i = 102) with as_bias, each fed from a 1 kOhm source at 0.9 V and loaded by
its detector. It ramps the supply and takes the mean of XOP less XON over 28 to 30 us. The
design before the loop gave the figures below, from
`signoff sim signoff/alarmsense.toml amp_offset --corner CORNER --samples 30 --seed 7 -j 3`.

| Corner | Amplifier | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| tt | Amp_S | 15.0 mV | 149.4 mV | -433 mV | 463 mV | -263 mV | 329 mV |
| tt | Amp_I | 8.5 mV | 31.8 mV | -87 mV | 104 mV | -50 mV | 74 mV |
| ss_cold | Amp_S | 14.2 mV | 159.6 mV | -465 mV | 493 mV | -292 mV | 347 mV |
| ss_cold | Amp_I | 9.8 mV | 35.4 mV | -97 mV | 116 mV | -59 mV | 84 mV |

Both rows (amp_offset_s and amp_offset_i, 3 sigma within 100 mV) failed at both corners.
A differential current of 1 uA into XOP moves XOP less XON by 52 mV in Amp_S and 11.7 mV in
Amp_I, so the 3-sigma null would take about 8 uA at the loads today and four times that
once three quarters of the degeneration string are shorted.

## 2. Design

The correction is applied at the gate ends of the input coupling resistors. XRIP and XRIN of
both pairs return to VGP and VGN, which hang from VG through 16 kOhm each (XRGP, XRGN), and a
steering pair draws a difference current through them. The gate-referred correction is the
followers' own mismatch plus the loads' and mirrors' referred to the input, under 10 mV at
3 sigma, and it stays the same when the string is shortened. The signal and TEST pairs share
VGP and VGN, so one circuit serves both and the gain ratio is not touched.

The loop is below, with its devices and the reason for each size.

| Part | Devices | Size | Reason |
|---|---|---|---|
| sense pair | XMOA, XMOB (nfet_01v8_lvt) | W=4 L=2 | weak inversion keeps its sources 0.3 V above ground under XOP at ss_cold; about 5 fF on each output node |
| sense tail | XMOT | W=1 L=2.5, 1.2 uA | mirrored from VBN_SW |
| degeneration | XROA, XROB | 150 kOhm each | about 0.2 V of linear input range, so the start-up offset is settled rather than slewed |
| loads | XMPA, XMPB | W=8 L=4 | diodes at 0.6 uA |
| copies | XMQA, XMQB, XMNA, XMNB | W=2 L=16 | one sixteenth of the pair current (75 nA) sets the integrator's gm; at W=1 L=8 they set most of the residual spread (section 4) |
| integrator | XCOF1 to XCOF3 | 25 um a side at nu = 500, scaled with sqrt(nu/500) | 3.8 pF in Amp_S and 0.8 pF in Amp_I; the scaling makes the loop gain, and the corner, equal in both amplifiers |
| steering pair | XMSA, XMSB (nfet_01v8_lvt) | W=0.5 L=8 | strong inversion gives about 4 uS without degeneration resistors |
| steering tail | XMST | W=1 L=2.5, 1.2 uA | mirrored from VBN_SW |
| standing current | XMUA, XMUB | W=1 L=2.8, 0.58 uA each | supplies the pair's current from VBPL, so that VG carries none |
| gate split | XRGP, XRGN | 16 kOhm each | +-18 mV of correction at full steer |

The integrator capacitors return to VG, so OFS starts at the steering pair's balance after
the supply ramp. The loop adds about 2.5 uA per amplifier. The output nodes see only the sense
pair's gates, which lower Amp_S's bandwidth from 21.6 to 20.4 MHz and Amp_I's from 87.4 to
83.4 MHz (amp_ac, tt). Amp_S loses 0.03 dB at 5 MHz and Amp_I 0.02 dB at 20 MHz.

## 3. Loop gain and settling

The loop is opened between the integrator node OFS and the steering gate OFG, which
as_amp_core brings out as ports, and bench/stab_amp.sp probes it with Tian's method for each
amplifier. The second pole is the input coupling itself (XRIP with XCIP, about 190 kHz),
through which the correction reaches the follower gates. The table below is from
`signoff sim signoff/alarmsense.toml stability --corner CORNER`.

| Corner | DC loop gain, Amp_S | DC loop gain, Amp_I | Crossover, Amp_S | Crossover, Amp_I | Margin, Amp_S | Margin, Amp_I |
|---|---|---|---|---|---|---|
| tt | 46.7 dB | 33.7 dB | 31.0 kHz | 31.3 kHz | 78.3 deg | 78.1 deg |
| ss_cold | 46.3 dB | 33.3 dB | 31.5 kHz | 31.4 kHz | 75.9 deg | 76.0 deg |
| ff_hot | 46.7 dB | 33.8 dB | 32.6 kHz | 33.4 kHz | 80.0 deg | 79.6 deg |

The crossover is the high-pass corner the loop adds, about six times under the input
coupling's. The loop's gain passes through the amplifier's own gain, so a gain switch that
raises the gain by 12 dB raises the crossover to about 125 kHz unless the steering is scaled
with it (for example by switching XRGP and XRGN with the string).

The settling time constant is about 5 us. In the sample of bench/amp_offset.sp at tt with
the largest resting differential (seed 70013 of the run in section 4), XOP less XON was 490 mV
at 4 us, 125 mV at 10 us and 32 mV at 14.8 us, where MODE_HI is released 12.8 us after RST_N
(2 us in the channel fixture), and -10 mV from 20 us on.

## 4. Results

The residual is the loop's own input offset. The table below gives the rows from the same
command as section 1.

| Corner | Amplifier | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| tt | Amp_S | -4.5 mV | 6.3 mV | -23.3 mV | 14.4 mV |
| tt | Amp_I | -5.1 mV | 6.3 mV | -24.0 mV | 13.8 mV |
| ss_cold | Amp_S | -4.7 mV | 6.8 mV | -25.1 mV | 15.6 mV |
| ss_cold | Amp_I | -5.7 mV | 6.9 mV | -26.3 mV | 14.8 mV |

The first sizing had the copies at W=1 L=8 and the loads at W=4 L=2. It gave a sigma of 11.1
and 10.7 mV at tt and 12.0 and 11.5 mV at ss_cold (3 sigma within -42 to +30 mV). Four times
the area of the sense pair changed it to 10.5 and 10.8 mV at tt, and four times the area of
the loads and copies to 6.2 and 5.4 mV, so the copies were enlarged. The mean of about -5 mV
is systematic: the copies' drains sit at different voltages.

The channel still decides right after the supply ramp (step bench, 20 mV carrier: correct = 1
with settle_us 2.75 at tt and 3.15 at ss_cold; 5 mV carrier at tt: lo_ok = hi_ok = 1). The
threshold is in notes/centring.md.

## 5. Failures met

The first run of the loop had its sense inputs crossed and ran away to full steer. Raising a
follower gate raises the string current out of that side's source, which lowers that side's
feedback device current and its mirror's, so XOP less XON falls. The sense pair's gates were
swapped.

The first steering pair had W=1 L=1 standing-current devices, which pass 1.9 uA each from
VBPL against a 2 uA tail, and the surplus of 1.9 uA lifted VG by 165 mV, since VG is fed
through about 87 kOhm (XMGR and XRG). The tail and the standing currents were brought to
1.2 uA and 2 x 0.58 uA, which leaves VG at 1.083 V as before.
