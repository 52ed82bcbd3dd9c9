* ============================================================================
* as_gm.spice  gm-C ladder transconductors with CMFB
* ============================================================================

* ============================================================================
* core cell
* ============================================================================
* units sets the tail in 5 uA steps of VBN_GM (8 for a gyrator, 4 for a
* termination). Current into OUTP is Gm (INP - INN), Gm about units x 12.5 uS.
* SENP and SENN are the CMFB sense inputs. The ladder ties them to OUTP and
* OUTN; they are pins of their own so a testbench can open the loop.
.subckt as_gm INP INN OUTP OUTN SENP SENN VBN_GM VBIN VDDA VSS params: units=8

* input pair, lvt W/L 4.8 at units 8: gm/Id near 10, tail keeps 0.15 V at ss_cold
XM1   OUTN  INP    TAIL  VSS   sky130_fd_pr__nfet_01v8_lvt  W={0.3*units}  L=0.5  nf=1
+     ad={0.087*units}  as={0.087*units}  pd={0.6*units+0.58}  ps={0.6*units+0.58}
XM2   OUTP  INN    TAIL  VSS   sky130_fd_pr__nfet_01v8_lvt  W={0.3*units}  L=0.5  nf=1
+     ad={0.087*units}  as={0.087*units}  pd={0.6*units+0.58}  ps={0.6*units+0.58}

* tail, units x the VBN_GM unit
* L=2 for matching: each cell's Gm follows its tail, and at L=1 the tails set
* most of the filter's gain spread. W/L is below 2 because an L=2 device passes
* more current than the L=1 reference at one Vgs.
XM3   TAIL  VBN_GM VSS   VSS   sky130_fd_pr__nfet_01v8      W={2.9*units}  L=2    nf=1
+     ad={0.841*units}  as={0.841*units}  pd={5.8*units+0.58}  ps={5.8*units+0.58}

* loads, 4 x the CMFB diode
XM4   OUTP  CMB    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W={units}      L=1    nf=1
+     ad={0.29*units}   as={0.29*units}   pd={2*units+0.58}    ps={2*units+0.58}
XM5   OUTN  CMB    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W={units}      L=1    nf=1
+     ad={0.29*units}   as={0.29*units}   pd={2*units+0.58}    ps={2*units+0.58}

* CMFB sense pairs against VBIN
* Minimum-width sense devices keep the loop gm low, so the CMFB crosses over
* near 20 MHz, below the pole of the load mirror.
XM6   CMA   SENP   CMS1  VSS   sky130_fd_pr__nfet_01v8_lvt  W=0.42         L=1    nf=1
+     ad=0.12           as=0.12           pd=1.42              ps=1.42
XM7   CMB   VBIN   CMS1  VSS   sky130_fd_pr__nfet_01v8_lvt  W=0.42         L=1    nf=1
+     ad=0.12           as=0.12           pd=1.42              ps=1.42
XM8   CMA   SENN   CMS2  VSS   sky130_fd_pr__nfet_01v8_lvt  W=0.42         L=1    nf=1
+     ad=0.12           as=0.12           pd=1.42              ps=1.42
XM9   CMB   VBIN   CMS2  VSS   sky130_fd_pr__nfet_01v8_lvt  W=0.42         L=1    nf=1
+     ad=0.12           as=0.12           pd=1.42              ps=1.42

* CMFB tails, units/8 of the unit each
XM10  CMS1  VBN_GM VSS   VSS   sky130_fd_pr__nfet_01v8      W={units/4}    L=1    nf=1
+     ad={0.0725*units} as={0.0725*units} pd={units/2+0.58}    ps={units/2+0.58}
XM11  CMS2  VBN_GM VSS   VSS   sky130_fd_pr__nfet_01v8      W={units/4}    L=1    nf=1
+     ad={0.0725*units} as={0.0725*units} pd={units/2+0.58}    ps={units/2+0.58}

* CMFB diodes, equal so both halves of each pair see one drain voltage
XM12  CMB   CMB    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W={units/4}    L=1    nf=1
+     ad={0.0725*units} as={0.0725*units} pd={units/2+0.58}    ps={units/2+0.58}
XM13  CMA   CMA    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W={units/4}    L=1    nf=1
+     ad={0.0725*units} as={0.0725*units} pd={units/2+0.58}    ps={units/2+0.58}
.ends as_gm

* ============================================================================
* input cell
* ============================================================================
* Signal and test pairs, degenerated on split tails and AC-coupled onto VBIN.
* TSEL high turns the test pair on and the signal pair off. Gm about 100 uS.
.subckt as_gm_in INP INN TINP TINN OUTP OUTN SENP SENN TSEL VBN_GM VBIN VDDA VSS

* input coupling, 2.5 pF and 250 kOhm: 255 kHz, 340 kHz at low R and C
XCS1  INP   GSP    sky130_fd_pr__cap_mim_m3_1  W=35.4  L=35.4
XCS2  INN   GSN    sky130_fd_pr__cap_mim_m3_1  W=35.4  L=35.4
XRS1  GSP   VBIN   VSS   sky130_fd_pr__res_high_po_0p35  l=269
XRS2  GSN   VBIN   VSS   sky130_fd_pr__res_high_po_0p35  l=269
XCT1  TINP  GTP    sky130_fd_pr__cap_mim_m3_1  W=35.4  L=35.4
XCT2  TINN  GTN    sky130_fd_pr__cap_mim_m3_1  W=35.4  L=35.4
XRT1  GTP   VBIN   VSS   sky130_fd_pr__res_high_po_0p35  l=269
XRT2  GTN   VBIN   VSS   sky130_fd_pr__res_high_po_0p35  l=269

* signal pair, 40 uA a side against 13 uA peak of signal current
XM1   OUTN  GSP    SSP   VSS   sky130_fd_pr__nfet_01v8_lvt  W=10  L=0.5  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
XM2   OUTP  GSN    SSN   VSS   sky130_fd_pr__nfet_01v8_lvt  W=10  L=0.5  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
XRD1  SSP   SSN    VSS   sky130_fd_pr__res_high_po_1p41  l=26.5
XM3   SSP   VBN_GM KSP   VSS   sky130_fd_pr__nfet_01v8      W=16  L=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
XM4   SSN   VBN_GM KSN   VSS   sky130_fd_pr__nfet_01v8      W=16  L=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58

* test pair, a copy of the signal pair
XM5   OUTN  GTP    STP   VSS   sky130_fd_pr__nfet_01v8_lvt  W=10  L=0.5  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
XM6   OUTP  GTN    STN   VSS   sky130_fd_pr__nfet_01v8_lvt  W=10  L=0.5  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
XRD2  STP   STN    VSS   sky130_fd_pr__res_high_po_1p41  l=26.5
XM7   STP   VBN_GM KTP   VSS   sky130_fd_pr__nfet_01v8      W=16  L=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
XM8   STN   VBN_GM KTN   VSS   sky130_fd_pr__nfet_01v8      W=16  L=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58

* tail switches at ground, 2 mV drop at 40 uA
XS1   KSP   TSELB  VSS   VSS   sky130_fd_pr__nfet_01v8      W=10  L=0.15 nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
XS2   KSN   TSELB  VSS   VSS   sky130_fd_pr__nfet_01v8      W=10  L=0.15 nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
XS3   KTP   TSEL   VSS   VSS   sky130_fd_pr__nfet_01v8      W=10  L=0.15 nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
XS4   KTN   TSEL   VSS   VSS   sky130_fd_pr__nfet_01v8      W=10  L=0.15 nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58

* TSEL inverter
XI1   TSELB TSEL   VDDA  VDDA  sky130_fd_pr__pfet_01v8      W=1   L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XI2   TSELB TSEL   VSS   VSS   sky130_fd_pr__nfet_01v8      W=0.5 L=0.15 nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58

* loads, 8 x the CMFB diode
XM9   OUTP  CMB    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=16  L=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
XM10  OUTN  CMB    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=16  L=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58

* CMFB, as in the core cell
XM11  CMA   SENP   CMS1  VSS   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=1   nf=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XM12  CMB   VBIN   CMS1  VSS   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=1   nf=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XM13  CMA   SENN   CMS2  VSS   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=1   nf=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XM14  CMB   VBIN   CMS2  VSS   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=1   nf=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XM15  CMS1  VBN_GM VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XM16  CMS2  VBN_GM VSS   VSS   sky130_fd_pr__nfet_01v8      W=2    L=1   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XM17  CMB   CMB    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2    L=1   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XM18  CMA   CMA    VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2    L=1   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
.ends as_gm_in
