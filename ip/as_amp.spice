* ============================================================================
* as_amp.spice  linearised limiting amplifier with test pair
* ============================================================================
* Each input device is a super source follower: its drain current is held by
* a local loop, so the signal current through the degeneration string is
* linear until the feedback device runs out of current, then limits hard.
* nu counts 0.5 um units of a 2.85 um wide poly body on each side of the load.

* ============================================================================
* input pair
* ============================================================================
* EN high turns the pair on; DIS high holds its feedback drains low.
.subckt as_amp_pair INP INN CN CP EN DIS HYS HYSB GAIN VGP VGN VBN_SW VDDA VSS
+ wx=3.75 nx=1

* tail reference, switched at its source
XMSR   VBPS   VBN_SW SRS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSW   SRS    EN     VSS    VSS  sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16  pd=8.58  ps=8.58
XMSD   VBPS   VBPS   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=1   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMSU   VBPS   EN     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58
XCSD   VBPS   VDDA               sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* input coupling
XCIP   INP    GP     sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCIN   INN    GN     sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XRIP   GP     VGP    VSS  sky130_fd_pr__res_high_po_0p35 l=365
XRIN   GN     VGN    VSS  sky130_fd_pr__res_high_po_0p35 l=365

* followers, 20 uA each
XMBP   DP     VBPS   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=16 L=1   nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58
XMBN   DN     VBPS   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=16 L=1   nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58
XM1P   DP     GP     SP     VSS  sky130_fd_pr__nfet_01v8 W=8  L=0.5 nf=4 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM1N   DN     GN     SN     VSS  sky130_fd_pr__nfet_01v8 W=8  L=0.5 nf=4 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM2P   SP     DP     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.5 L=1    nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2N   SN     DN     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.5 L=1    nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMOFP  DP     DIS    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58
XMOFN  DN     DIS    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58

* degeneration, six units; HYS shorts the third
XRD1   SP     SD1    VSS  sky130_fd_pr__res_high_po_1p41 l=2.37
XRD2   SD1    SD2    VSS  sky130_fd_pr__res_high_po_1p41 l=2.37
XRD3   SD2    SD3    VSS  sky130_fd_pr__res_high_po_1p41 l=2.37
XRD4   SD3    SD4    VSS  sky130_fd_pr__res_high_po_1p41 l=2.37
XRD5   SD4    SD5    VSS  sky130_fd_pr__res_high_po_1p41 l=2.37
XRD6   SD5    SN     VSS  sky130_fd_pr__res_high_po_1p41 l=2.37
XMHYS  SD2    HYS    SD3    VSS  sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8   pd=40.58 ps=40.58

* high-gain shunt, closed by GAIN across the string; HYS shorts XRH2
* The followers' own output impedance stays in series with the shortened
* string, so the shunt is sized with it included.
XRH1   SP     SH1    VSS  sky130_fd_pr__res_high_po_5p73 l=4.45
XRH2   SH1    SH2    VSS  sky130_fd_pr__res_high_po_5p73 l=2.0
XMGS   SH2    GAIN   SH3    VSS  sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8   pd=40.58 ps=40.58
XRH3   SH3    SN     VSS  sky130_fd_pr__res_high_po_5p73 l=4.45
XMHYH  SH1    HYS    SH2    VSS  sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8   pd=40.58 ps=40.58

* feedback-gate capacitance in high gain, while HYS is low
* A follower's output impedance rises with frequency, since XM1 must charge
* the mirror gates at DP, and on the short string Amp_I loses about 1 dB more
* at 20 MHz than in low gain. Gate capacitance at DP makes Amp_S's follower
* loops four times slower than Amp_I's, so its loss at 5 MHz tracks Amp_I's
* at 20 MHz at every corner. HYS takes Amp_I's away, which raises its HYS step
* most where XRH2 alone gives least (ff_hot). Q floats while off, so no edge
* moves charge onto DP; the gate-to-bulk capacitance left costs Amp_S 0.03 dB
* at 5 MHz in low gain.
XMXP   QP     DP     QP     VSS  sky130_fd_pr__nfet_01v8 W={wx} L=2 nf={nx} ad={0.29*wx} as={0.29*wx} pd={2*wx+0.58} ps={2*wx+0.58}
XMXN   QN     DN     QN     VSS  sky130_fd_pr__nfet_01v8 W={wx} L=2 nf={nx} ad={0.29*wx} as={0.29*wx} pd={2*wx+0.58} ps={2*wx+0.58}
XMQP   QP     GAIN   QR     VSS  sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58  pd=4.58  ps=4.58
XMQN   QN     GAIN   QS     VSS  sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58  pd=4.58  ps=4.58
XMRP   QR     HYSB   VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58  pd=4.58  ps=4.58
XMRN   QS     HYSB   VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58  pd=4.58  ps=4.58

* output mirrors, four times the feedback device
* XM2 and XM3 are at L=1 because their ratio sets the gain: at L=0.25 it gave
* 0.25 dB sigma of gain over mismatch. Amp_I's bandwidth falls to 87 MHz.
XM3P   CN     DP     VSS    VSS  sky130_fd_pr__nfet_01v8 W=10 L=1   nf=4 ad=2.9   as=2.9   pd=20.58 ps=20.58
XM3N   CP     DN     VSS    VSS  sky130_fd_pr__nfet_01v8 W=10 L=1   nf=4 ad=2.9   as=2.9   pd=20.58 ps=20.58
.ends as_amp_pair

* ============================================================================
* amplifier, common-mode loop opened
* ============================================================================
* SENSE is the gate of the CMFB sense device. as_amp ties it to the load
* midpoint MID; the stability testbench probes between the two instead.
.subckt as_amp_core INP INN TINP TINN OUTP OUTN TSEL HYS GAIN VBN_SW VBIN VPDB VDDA VSS MID SENSE
+ OFS OFG nu=102

* ----------------------------------------------------------------------------
* Local references
* ----------------------------------------------------------------------------
* PMOS reference for the fixed loads and the gate bias replica
XMRA   VBPL   VBN_SW VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRAP  VBPL   VBPL   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=1   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XCRA   VBPL   VDDA               sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* gate bias of both pairs: replica input device over 0.3 V of poly
* VBIN is left unconnected. The followers need their gates one Vgs plus
* 0.3 V above ground at every corner, which VBIN does not track.
XMGP   VG     VBPL   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=1   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMGR   VG     VG     VGS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XRG    VGS    VSS    VSS         sky130_fd_pr__res_high_po_0p35 l=64
XCG    VG     VSS                sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* TSEL complement
XMIP   TSELB  TSEL   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58
XMIN   TSELB  TSEL   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Signal and test pairs
* ----------------------------------------------------------------------------
* feedback-gate capacitance, Amp_S (nu above 300) against Amp_I
XSIG   INP    INN    CN     CP     TSELB  TSEL   HYSD   HYSB   GAIND  VGP    VGN    VBN_SW VDDA VSS as_amp_pair
+ wx={nu>300 ? 25 : 2} nx={nu>300 ? 10 : 1}
XTST   TINP   TINN   CN     CP     TSEL   TSELB  HYSD   HYSB   GAIND  VGP    VGN    VBN_SW VDDA VSS as_amp_pair
+ wx={nu>300 ? 25 : 2} nx={nu>300 ? 10 : 1}

* HYS edge, 200 kOhm and 1 pF
* A fast edge on the wide HYS switches kicks the degeneration string, and the
* detector holds the kick: at 5 mV and 85 C each HYS edge flipped CMP again.
XRHY   HYS    HYSD   VSS  sky130_fd_pr__res_high_po_0p35 l=215
XCHY   HYSD   VSS           sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMHIP  HYSB   HYSD   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58
XMHIN  HYSB   HYSD   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GAIN edge, the same RC, and its complement for the offset loop
XRGA   GAIN   GAIND  VSS  sky130_fd_pr__res_high_po_0p35 l=215
XCGA   GAIND  VSS           sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMGIP  GAINB  GAIND  VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58
XMGIN  GAINB  GAIND  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* cascodes at the gate bias hold the mirror drains at the follower sources
XMCP   XON    VG     CN     VSS  sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=9.28  as=9.28  pd=64.58 ps=64.58
XMCN   XOP    VG     CP     VSS  sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=9.28  as=9.28  pd=64.58 ps=64.58

* fixed loads, 60 uA
XMLP   XOP    VBPL   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=48 L=1   nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMLN   XON    VBPL   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=48 L=1   nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58

* common-mode controlled loads, 20 uA
XMKP   XOP    VCMF   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=0.5 nf=4 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMKN   XON    VCMF   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=0.5 nf=4 ad=1.16  as=1.16  pd=8.58  ps=8.58

* load string, nu units a side
XRLP   XOP    MID    VSS  sky130_fd_pr__res_high_po_2p85 l={0.5*nu}
XRLN   XON    MID    VSS  sky130_fd_pr__res_high_po_2p85 l={0.5*nu}

* common-mode lead across each half of the string, 0.1 pF at nu = 480
* It bypasses the pole that the string's own capacitance makes at MID, which
* left the Amp_S loop with 38 deg. It scales with nu, as that capacitance does.
XCKP   XOP    MID           sky130_fd_pr__cap_mim_m3_1 W={7.07*sqrt(nu/480)} L={7.07*sqrt(nu/480)}
XCKN   XON    MID           sky130_fd_pr__cap_mim_m3_1 W={7.07*sqrt(nu/480)} L={7.07*sqrt(nu/480)}

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* reference at 0.53 VDDA
XRCT   VDDA   VCMR   VSS  sky130_fd_pr__res_high_po_0p35 l=202
XRCB   VCMR   VSS    VSS  sky130_fd_pr__res_high_po_0p35 l=228
XCCR   VCMR   VSS    sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* sense pair; small mirror devices keep the pole at VCMF far above the loop crossover
XMCA   VCMF   VCMR   CS     VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB   CDB    SENSE  CS     VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA   CS     VBN_SW VSS    VSS  sky130_fd_pr__nfet_01v8 W=4  L=1   nf=2 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMDA   VCMF   VCMF   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1  L=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMDB   CDB    CDB    VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1  L=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* DC offset loop
* ----------------------------------------------------------------------------
* The loop nulls XOP less XON through the followers' gate bias. VGP and VGN
* hang from VG, and the steering pair draws a difference current through XRGP
* and XRGN. The gates need a few mV for both pairs, in either string length,
* where CN and CP would need about 8 uA at 3 sigma, four times that with a
* quarter string. OFS is the integrator node and OFG the steering gate; as_amp
* ties them, and the stability testbench probes between the two.

* sense transconductor, 1.2 uA tail; weak-inversion lvt pair for headroom
* under XOP at ss_cold, 8 um2 each for matching
XMOT   OT     VBN_SW VSS    VSS  sky130_fd_pr__nfet_01v8 W=1  L=2.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMOA   OA     XOP    OSA    VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOB   OB     XON    OSB    VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, 150 kOhm a side: about 0.2 V of linear input range, so the
* start-up offset is not slewed
XROA   OSA    OT     VSS  sky130_fd_pr__res_high_po_0p35 l=150
XROB   OSB    OT     VSS  sky130_fd_pr__res_high_po_0p35 l=150

* loads, and copies at one sixteenth that set the integrator's gm; the copies'
* mismatch sets most of the residual offset, hence the long gates
XMPA   OA     OA     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=8  L=4   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPB   OB     OB     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=8  L=4   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
* high gain: three more load fingers a side take the copies' share, and with
* it the integrator's gm, down by four
XMPC   OA     OA     PGA    VDDA sky130_fd_pr__pfet_01v8 W=24 L=4   nf=3 ad=6.96  as=6.96  pd=48.58 ps=48.58
XMPD   OB     OB     PGB    VDDA sky130_fd_pr__pfet_01v8 W=24 L=4   nf=3 ad=6.96  as=6.96  pd=48.58 ps=48.58
XMGA   PGA    GAINB  VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16  pd=8.58  ps=8.58
XMGB   PGB    GAINB  VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16  pd=8.58  ps=8.58
XMQA   ON     OA     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=2  L=16  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMQB   OFS    OB     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=2  L=16  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNA   ON     ON     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=16  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNB   OFS    ON     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=16  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* integrator, returned to VG so that OFS starts at the steering balance; it
* scales with nu like the loop gain, so both amplifiers cross near 31 kHz
XCOF1  OFS    VG                 sky130_fd_pr__cap_mim_m3_1 W={25*sqrt(nu/500)} L={25*sqrt(nu/500)}
XCOF2  OFS    VG                 sky130_fd_pr__cap_mim_m3_1 W={25*sqrt(nu/500)} L={25*sqrt(nu/500)}
XCOF3  OFS    VG                 sky130_fd_pr__cap_mim_m3_1 W={25*sqrt(nu/500)} L={25*sqrt(nu/500)}

* steering pair, 1.2 uA tail; long lvt devices in strong inversion keep its gm
* near 4 uS without degeneration resistors
XMST   ST     VBN_SW VSS    VSS  sky130_fd_pr__nfet_01v8 W=1  L=2.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSA   VGP    OFG    ST     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB   VGN    VG     ST     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the pair's standing current, supplied from above so that VG carries none
XMUA   VGP    VBPL   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1  L=2.8 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMUB   VGN    VBPL   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1  L=2.8 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* gate bias split, 16 kOhm a side: +-18 mV of correction at full steer
XRGP   VGP    VG     VSS  sky130_fd_pr__res_high_po_0p35 l=15
XRGN   VGN    VG     VSS  sky130_fd_pr__res_high_po_0p35 l=15

* ----------------------------------------------------------------------------
* Output coupling onto VPDB
* ----------------------------------------------------------------------------
XCOP   XOP    OUTP   sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCON   XON    OUTN   sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XROP   OUTP   VPDB   VSS  sky130_fd_pr__res_high_po_0p35 l=365
XRON   OUTN   VPDB   VSS  sky130_fd_pr__res_high_po_0p35 l=365
.ends as_amp_core

* ============================================================================
* amplifier
* ============================================================================
.subckt as_amp INP INN TINP TINN OUTP OUTN TSEL HYS GAIN VBN_SW VBIN VPDB VDDA VSS
+ nu=102
XCORE  INP INN TINP TINN OUTP OUTN TSEL HYS GAIN VBN_SW VBIN VPDB VDDA VSS MID MID OFS OFS as_amp_core nu={nu}
.ends as_amp
