# VSAT margin over mismatch

The vsat_margin row (VSAT read as a PD-input amplitude, at least 3 dB over the 250 mV level of
the 20 mV carrier) was met at every corner on the nominal circuit but missed by 3 of 10
mismatch samples at tt. Every figure below is from the schematic, and every sample set is
`signoff sim signoff/alarmsense.toml satdet --corner tt --samples 10 --seed 7 -j 3 --out build/NAME`.

| Set | Least | Mean | Sigma | Greatest | Under 3 dB |
|---|---|---|---|---|---|
| before (build/sat_base) | 2.362 dB | 3.592 dB | 0.849 dB | 4.678 dB | 3 of 10 |
| attempt 1 (build/sat_a1) | 3.680 dB | 3.841 dB | 0.091 dB | 3.972 dB | 0 of 10 |

## 1. Where the spread came from

Each sample's deck was run again with its own control block (same netlist, so the same
draws): an operating point with VDDA at its DC value, probes of the internal nodes and the
drawn threshold shift (delvto) of the devices. A second deck altered the threshold of each
device by 1 mV at the nominal operating point, and each sensitivity times the device's sigma
from the kit's matching constants gave the budget below. The figure is VSAT less the rest
level of a reference detector (XPD0), which removes VPDB.

| Device | Sigma | VSAT, sigma |
|---|---|---|
| bias sense device XMS1 (W=2 L=1) | 2.80 mV | 13.5 mV |
| bias copy XMP (W=2 L=1) | 2.80 mV | 12.2 mV |
| shift source XMSA (W=4 L=1) | 2.93 mV | 10.2 mV |
| bias diode XPP (W=4 L=1) | 2.93 mV | 10.0 mV |
| bias loop mirror XPS1, XPS2 | 0.96 mV | 5.1 and 5.0 mV |
| constant-gm XMG1, XPG1, XPG2 and the stack XMGA1 to XMGA4 | | 3.6 mV together |
| replica follower XRPD | 0.69 mV | 0.6 mV |
| root sum of squares | | 24.5 mV |

The ten samples gave 29.5 mV, and 34.8 mV of VSAT is 1 dB of margin, so the shift current
explained nearly all of the 0.85 dB. The shift current (XMSA less the stack) had a sigma of
10.9 %: XMSA's current 8.3 %, the stack's 3.0 %. A copy of VBN_SW carries the sense device's
threshold times the copy's gm/Id (12.6 per volt), not divided by Vgs as the resistor current
is, and the XMP, XPP, XMSA chain adds three more such terms.

The margin less a straight-line fit on VSAT's own spread left 0.045 dB (sigma), which is all
that the bench's reference detectors (XPDA, XPDB, XPDC, with their own draws) and the
resistors add. With no signal the reference detectors' rest levels differed from XPD0's by
0.5 mV (sigma), and PD_S's by 0.7 mV, both near 0.02 dB.

The bench leaves out comparator S's offset, which the product has: SAT_S trips where HOLD_S
crosses VSAT plus that offset. A 200 us ramp of HOLD_S on the same draws gave a rising trip
0.1 mV above VSAT at nominal and a sigma of 5.2 mV over the ten samples (0.15 dB). The row's
figure stays VSAT read through the reference detectors, and the trip is given in section 4.

## 2. Attempt 1: a Vgs/R loop of its own

The shift current now comes from a loop inside as_satdet that repeats the bias Vgs/R loop
with the same unit sense device (W=2 L=1), the same res_high_po_0p35 l=140 and an lvt
follower. Its current is Vgs/R, in which the sense device's threshold enters divided by Vgs
(0.4 %). The loop's PMOS mirror and the copy XMSA are W=128 L=4 low-threshold devices, 16
times the area of the bias units at the same W/L, so the copy error is about 1 % for the
pair. The return copy XMSB is the same device. The loop has 3.6 pF on its drive node, a weak
start-up like the bias block's, and settles before 10 us. A 0.5 uA step into the drive node
moved XG by 3 to 5 mV over the corners with no overshoot.

The constant-gm subtraction was taken out. It had been fitted to the copy through XMP, XPP
and XMSA, which lost 13.5 % of the switch current at ss_cold (XMSA near the edge of
saturation at 1.62 V) and 3 % at ff_hot. The loop's current times a string of the same poly
follows Vgs instead: the shift is 351, 336 and 321 mV at ss_cold, tt and ff_hot (block deck,
transient at 40 us), 1.046 and 0.955 of tt, while Amp_I's limited peak above VPDB was 1.032
and 0.948 of tt (notes/satdet-flag-i-limit-tracking.md). The shift at tt is unchanged
(335.6 mV), so VSAT is 17 mV higher at ss_cold than before, within 1 mV at ff_hot, and 8 mV
higher at the crossing of ff, 1.62 V and 85 C with the passives high, where the margin was
least (block deck of as_bias, as_satdet and a reference detector). The string is 134.1 plus 1.72 um of res_high_po_0p69, which keeps the VMIN tap at
6.9 mV at tt.

The same sensitivity deck gave 3.0 mV for VSAT (sigma): the loop's diode XLP2 1.9 mV, XMSA
1.7 mV, the sense device XLS1 1.2 mV, the replica follower 0.6 mV. The samples gave 0.091 dB.
The macro draws 12 uA more (block deck at tt, 125.5 against 113.3 uA for bias and as_satdet),
about 22 uW.

## 3. Nominal rows after attempt 1

| Bench and corner | Figures | Command |
|---|---|---|
| satdet, tt | vsat_margin 3.895 dB, sat_hysteresis 23.1 mV, vmin_above_rest 5.66 mV | `... satdet --corner tt --samples 10 --seed 7 -j 3 --out build/sat_a1` (nominal run) |
| satdet, ss_cold | vsat_margin 4.083 dB, sat_hysteresis 20.3 mV, vmin_above_rest 5.99 mV | `signoff sim signoff/alarmsense.toml satdet --corner ss_cold --out build/a1_satdet_ss_cold` |
| satdet, ff_hot | vsat_margin 3.690 dB, sat_hysteresis 27.3 mV, vmin_above_rest 5.36 mV | `signoff sim signoff/alarmsense.toml satdet --corner ff_hot --out build/a1_satdet_ff_hot` |
| saturation, tt | saturation_flags 1, saturation_quiet 1 | `signoff sim signoff/alarmsense.toml saturation --corner tt --out build/a1_sat_tt` |
| saturation, ss_cold | saturation_flags 1, saturation_quiet 1 | `signoff sim signoff/alarmsense.toml saturation --corner ss_cold --out build/a1_sat_ss_cold` |
| idle, tt | idle 1 | `signoff sim signoff/alarmsense.toml idle --corner tt --out build/a1_idle_tt` |
| sensitivity, tt | 3.626 mV, as before (stretch row, still missed) | `signoff sim signoff/alarmsense.toml sensitivity --corner tt --out build/a1_sens_tt` |

In the satdet bench both flags set at 40 mV and -10 dB and stayed low at 20 mV and -9 dB at
the three corners, and HOLD_I at 40 mV and -10 dB lay 31.4, 38.5 and 33.8 mV above VSAT at
ss_cold, tt and ff_hot.

Before attempt 1 two of the ten samples (the 2.36 and 2.60 dB ones) also kept SAT_S high at
20 mV and -9 dB in this bench: SAT_S set while the holds settled after start-up, and HOLD_S
never fell 21 mV (the hysteresis) under VSAT. After attempt 1 SAT_S and SAT_I stayed low in
all ten.

## 4. Trip of SAT_S in the product

The ramp of section 1 was run again on the samples of attempt 1. The rising trip of
comparator S lay 0.3 mV above VSAT on average with a sigma of 7.1 mV over these draws
(-11.7 to +13.9 mV). Taking each sample's trip, and PD_S's own offset, as a PD-input
amplitude gives a trip margin of 3.59 to 4.30 dB, with a sigma of 0.23 dB. Comparator S's
offset is now the larger part of the product's spread. Its input pair (W=16 L=1, low
threshold) and W=2 L=1 mirror load are the devices to enlarge, as in the idle comparator,
if the gain switch needs a tighter down-switch level. The satdet bench does not read it.

## 5. Stability and start-up of the shift loop

The shift loop is cut at the gate of the follower XLS2. as_satdet_core brings out both sides
of the cut (LDRV and LCUT) and VSAT and VMIN, and as_satdet ties LCUT to LDRV, so every other
testbench sees the same block and the same node names. The stability testbench (stab_satdet.sp)
probes the cut with Tian's method, with its own as_bias and the holds at VPDB, and prints
pm_satdet_deg only after the loop gain has crossed 0 dB once, stays below it above that
frequency and has its phase within 10 degrees of zero at 1 kHz. The loop is close to a one-pole
loop, because the drive node's 3.6 pF sets the crossover well below the poles of the follower
and of the large PMOS mirror. No change to the compensation was needed.

The margins below are from the schematic, each from
`signoff sim signoff/alarmsense.toml stability --corner CORNER --out build/sl_stab_CORNER`.

| Corner | Loop gain at 1 kHz | Crossover | pm_satdet_deg | pm_min_deg (all loops) |
|---|---|---|---|---|
| tt | 36.8 dB | 2.15 MHz | 93.97 | 54.58 (amplifiers) |
| ss_cold | 31.6 dB | 2.14 MHz | 93.99 | 56.16 (amplifiers) |
| ff_hot | 36.8 dB | 2.31 MHz | 94.43 | 55.16 (amplifiers) |

The start-up testbench (startup.sp) holds an as_satdet on each supply ramp, fed by that ramp's
own as_bias, and reads the loop current in XLS2 and the shift current in XMSA. Both enter
time_us with the bias currents. The start-up times below are from the schematic, each from
`signoff sim signoff/alarmsense.toml startup --corner CORNER --out build/sl_start_CORNER`, and
count from the end of the ramp (zero when 90 % was reached before the ramp ended).

| Corner | 1 us ramp | 1 ms ramp | Loop current | Shift current | time_us (all currents) |
|---|---|---|---|---|---|
| tt | 0 us | 0 us | 5.132 uA | 5.161 uA | 0 |
| ss_cold | 0.058 us | 0 us | 5.105 uA | 4.957 uA | 0.058 |
| ff_hot | 0 us | 0 us | 5.347 uA | 5.508 uA | 0 |

At tt both currents pass 90 % at 0.81 us on the fast ramp and at 676 us on the slow one, where
the loop follows the supply. On the fast ramp the start-up pull on LLOAD drives XMSA above
10 uA from 0.69 to 0.90 us (23 uA at most), inside the ramp, and the shift current is within
0.2 % of its final value by 1.5 us (the same tt run, currents written out with wrdata).

The port split leaves the satdet row as it was: `signoff sim signoff/alarmsense.toml satdet
--corner tt --out build/split_satdet_tt` gave vsat_margin 3.895 dB and sat_hysteresis 23.09 mV.
