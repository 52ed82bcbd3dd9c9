# SAT_I at ff_hot: a VSAT shift that follows Amp_I's limit

Attempt 3 on the saturation_flags miss at ff_hot, after attempt 2 showed that Amp_I limits
at a nearly fixed swing rather than at its steered current (notes/satdet-flag-i-limit-replica.md).
Amp_I alone with its detector and as_satdet, at 40 mV and C-I = -10 dB, split the miss into
its parts. The drop of the detector follower on Amp_I's waveform exceeds the drop of the
replica follower on its DC gate by 71, 70 and 67 mV at ss_cold, tt and ff_hot, nearly the
same. The miss is therefore in the shift itself: Amp_I's peak above VPDB was 454, 440 and
417 mV, while the shift (5 uA of the switch unit through the string) was 322, 350 and 360 mV.

The same string driven by the constant-gm unit gave 230, 348 and 463 mV. The shift current
is now the switch unit less a quarter of the constant-gm unit (a stack of four unit devices
on VBN_GM, filtered like the other bias lines), in a 21 % longer string. The return copy
subtracts the same stack, so VPDB still carries only the mismatch of the copies. The shift
is 328, 335 and 323 mV over the corners (operating point), 0.72 of Amp_I's limited swing
at each of them.

The satdet bench (`signoff sim signoff/alarmsense.toml satdet`, schematic) gave the figures
below. HOLD_I is Amp_I's held level at 40 mV and C-I = -10 dB.

| Corner | HOLD_I - VSAT | vsat_margin | VSAT under the -15 dB level |
|---|---|---|---|
| tt | 38.8 mV | 3.90 dB | 19.8 mV |
| ss_cold | 54.5 mV | 3.60 dB | 42.4 mV |
| ff_hot | 29.8 mV | 3.76 dB | 8.8 mV |

The blend is fitted at the three corners and is not a replica of the limiting mechanism.
The crossings (fast and hot at low supply, slow and cold with low passives) are not run.

The saturation bench then set SAT_S, SAT_I and MODE_HI at 40 mV and -10 dB, and kept both
flags low at 20 mV and -9 dB, at tt, ss_cold and ff_hot (`signoff sim signoff/alarmsense.toml
saturation --corner CORNER`, schematic). Those runs had a 0.4 us RC filter in front of the
idle comparator, which was taken out again because it did not lower the carrier floor
(3.63 mV at tt with it, 3.40 mV without); the flags do not depend on it.

The blend was later replaced by a Vgs/R loop inside as_satdet, without the constant-gm part,
because the copy of VBN_SW through XMP, XPP and XMSA spread VSAT by 25 mV (sigma) over
mismatch (notes/satdet-vsat-mismatch.md). Part of the fit above came from that copy losing
current at ss_cold; the loop's current times the string follows Vgs and Amp_I's limited peak.
