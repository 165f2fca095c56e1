*------------------------------------------------------------------------------
* kakia.sp  --  KAKIA instrumentation amplifier macro, top level
*------------------------------------------------------------------------------
.subckt kakia AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10 T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T3_4 T3_3 T3_2 T3_1 T3_0 PD
XCORE  AVDD  AVSS  DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD
+      A1OUT A1OUT A2OUT A2OUT OUT   kakia_core
.ends kakia

*------------------------------------------------------------------------------
* Core
*------------------------------------------------------------------------------
* Each op-amp's output (O1, O2, O3) is a port of its own beside the net it
* drives, so that the stability testbench can open all three loops; kakia
* joins them.
.subckt kakia_core AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10
+      T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T3_4 T3_3 T3_2 T3_1 T3_0 PD
+      O1 A1OUT O2 A2OUT O3

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
XBIAS  AVDD  AVSS  IBIAS VBP   BON   BONB  bias

*------------------------------------------------------------------------------
* Input stage
*------------------------------------------------------------------------------
* A1 takes INN, A2 takes INP; each feedback node FB is a Kelvin tap of the
* string, so OUT - VREF = G (INP - INN).
XA1    AVDD  AVSS  VBP   INN   FB1   O1    TR1A  TR1B  CON   CONB  CLPB  BONB  opamp
XA2    AVDD  AVSS  VBP   INP   FB2   O2    TR2A  TR2B  CON   CONB  CLPB  BONB  opamp
XSTR   A1OUT A2OUT FB1   FB2   G2E   G4E   G7E   G10E  G2EB  G4EB  G7EB  G10EB
+      AVDD  AVSS  gain_string


*------------------------------------------------------------------------------
* Difference amplifier
*------------------------------------------------------------------------------
XA3    AVDD  AVSS  VBP   INP3  INN3  O3    TR3A  TR3B  CON   CONB  CLPB  BONB  opamp
XDIF   A1OUT A2OUT INN3  INP3  OUT   VREF  AVSS  diff_res

*------------------------------------------------------------------------------
* Offset trim
*------------------------------------------------------------------------------
* A2 is left untrimmed: A1's DAC nulls the difference of the two input
* offsets, and A3's DAC its own. A1's output reaches OUT inverted through
* R2a, so its DAC's outputs are crossed: a higher code lowers OUT on both.
XD1    AVDD  AVSS  TR1B  TR1A
+      T1H5  T1H4  T1H3  T1H2  T1H1  T1H0  T1L5  T1L4  T1L3  T1L2  T1L1  T1L0
+      NR    VBD1  VBC1  trim_dac6
XD3    AVDD  AVSS  TR3A  TR3B
+      T3H4  T3H3  T3H2  T3H1  T3H0  T3L4  T3L3  T3L2  T3L1  T3L0
+      NR    VBD3  VBC3  trim_dac5
* One reference for both DACs: a replica of the input pair whose
* differential current tracks gm1, so that both steps at the op-amps'
* inputs hold over temperature.
XREF   AVDD  AVSS  VBP   NR    BONB  dac_ref

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
* PD's shifter reads powered down while DVDD is absent, and the sequencer
* orders the switch drives: bias off (BON), isolate (CON), clamp (CLP), and
* back in reverse. These cells come after the amplifier's own blocks: each
* device takes its mismatch draw in netlist order, and the model's block runs
* rebuild the macro's draw by keeping the order of the blocks above.
XLPD   DVDD  AVDD  AVSS  VBP   PD    PDH   PDL   ls_pd
XSEQ   AVDD  AVSS  PDH   BON   BONB  CON   CONB  CLP   CLPB  pd_seq

* The taps open as the clamps close and close as they open.
XTG2   AVDD  AVSS  G2L   CLP   G2E   G2EB  tap_gate
XTG4   AVDD  AVSS  G4L   CLP   G4E   G4EB  tap_gate
XTG7   AVDD  AVSS  G7L   CLP   G7E   G7EB  tap_gate
XTG10  AVDD  AVSS  G10L  CLP   G10E  G10EB tap_gate

* DAC ties and wake-up assists, the replica being 16 and 8 units
XW1    AVDD  AVSS  VBP   NR    VBD1  VBC1  BON   BONB  dac_wake  replicas=16
XW3    AVDD  AVSS  VBP   NR    VBD3  VBC3  BON   BONB  dac_wake  replicas=8

*------------------------------------------------------------------------------
* Level shifters
*------------------------------------------------------------------------------
XLG2    DVDD  AVDD  AVSS  G2    G2H   G2L   ls_up
XLG4    DVDD  AVDD  AVSS  G4    G4H   G4L   ls_up
XLG7    DVDD  AVDD  AVSS  G7    G7H   G7L   ls_up
XLG10   DVDD  AVDD  AVSS  G10   G10H  G10L  ls_up
XLT1_5 DVDD  AVDD  AVSS  T1_5  T1H5  T1L5  ls_up
XLT1_4 DVDD  AVDD  AVSS  T1_4  T1H4  T1L4  ls_up
XLT1_3 DVDD  AVDD  AVSS  T1_3  T1H3  T1L3  ls_up
XLT1_2 DVDD  AVDD  AVSS  T1_2  T1H2  T1L2  ls_up
XLT1_1 DVDD  AVDD  AVSS  T1_1  T1H1  T1L1  ls_up
XLT1_0 DVDD  AVDD  AVSS  T1_0  T1H0  T1L0  ls_up
XLT3_4 DVDD  AVDD  AVSS  T3_4  T3H4  T3L4  ls_up
XLT3_3 DVDD  AVDD  AVSS  T3_3  T3H3  T3L3  ls_up
XLT3_2 DVDD  AVDD  AVSS  T3_2  T3H2  T3L2  ls_up
XLT3_1 DVDD  AVDD  AVSS  T3_1  T3H1  T3L1  ls_up
XLT3_0 DVDD  AVDD  AVSS  T3_0  T3H0  T3L0  ls_up

*------------------------------------------------------------------------------
* Feedback-node ties
*------------------------------------------------------------------------------
* With every tap and both input switches open, FB1 and FB2 floated in
* power-down (1.44 to 1.90 V on leakage), and FB held at a rail through the
* power-down was still 0.24 to 0.29 V from its level when the bias
* returned. While the clamps are on, each FB is tied to its op-amp's other
* input pin, whose level it holds awake; awake the ties are off with only
* the op-amp's offset across them. Last in the netlist, so that every
* device above keeps its mismatch draw. Narrowest and shortest hv devices:
* the ties carry no DC current, and small ones add the least leakage and
* capacitance to FB.
XFN1   FB1   CLP   INN   AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XFP1   FB1   CLPB  INN   AVDD  sg13_hv_pmos  w=0.5u  l=0.45u
XFN2   FB2   CLP   INP   AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XFP2   FB2   CLPB  INP   AVDD  sg13_hv_pmos  w=0.5u  l=0.45u

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
* Metal2 at about 0.15 fF/um with fringe, lengths from a floorplan with the
* string and R2/R3 between A1 and A2, and A3 beside the output pin. Each is a
* route between blocks: the drawn op-amp and trim_dac6 bring their own
* wiring in their extracted netlists, and the top level is not drawn yet.
XW01   A1OUT AVSS  cparasitic  c=45f    $ 300 um, A1 to string end and R2a
XW02   A2OUT AVSS  cparasitic  c=45f    $ 300 um, A2 to string end and R2b
XW03   FB1   AVSS  cparasitic  c=20f    $ 130 um, four taps to A1's gate
XW04   FB2   AVSS  cparasitic  c=20f    $ 130 um, four taps to A2's gate
XW05   INN3  AVSS  cparasitic  c=15f    $ 100 um, R2a/R3a to A3
XW06   INP3  AVSS  cparasitic  c=15f    $ 100 um, R2b/R3b to A3
XW07   OUT   AVSS  cparasitic  c=30f    $ 200 um, A3 and R3a to the pin
XW08   VBP   AVSS  cparasitic  c=60f    $ 400 um, bias to three op-amps and two DACs
XW09   TR1A  AVSS  cparasitic  c=10f    $ 70 um, DAC to A1's load
XW10   TR1B  AVSS  cparasitic  c=10f    $ 70 um
XW11   TR3A  AVSS  cparasitic  c=10f    $ 70 um, DAC to A3's load
XW12   TR3B  AVSS  cparasitic  c=10f    $ 70 um
XW13   CON   AVSS  cparasitic  c=60f    $ 400 um, sequencer to three op-amps
XW14   CONB  AVSS  cparasitic  c=60f    $ 400 um
XW15   CLPB  AVSS  cparasitic  c=60f    $ 400 um, sequencer to three op-amps
XW16   CLP   AVSS  cparasitic  c=30f    $ 200 um, sequencer to the tap gates
XW17   BON   AVSS  cparasitic  c=60f    $ 400 um, sequencer to bias and two DACs
XW18   BONB  AVSS  cparasitic  c=75f    $ 500 um, bias, three op-amps and two DACs
.ends kakia_core
