*------------------------------------------------------------------------------
* ideal_kakia.sp  --  one-pole behavioural KAKIA with known gain errors
*------------------------------------------------------------------------------
* OUT = VREF + G (1 + error_G) (INP - INN) through one pole (ideal_pole,
* Hz) and a series ideal_rout. The gain divides by vdd rather than
* v(AVDD), because source stepping takes AVDD through 0 V.
* Needs ideal_shifters.sp.
.subckt kakia AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10
+      T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T3_4 T3_3 T3_2 T3_1 T3_0 PD
XCORE  AVDD  AVSS  DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD
+      A1OUT A1OUT A2OUT A2OUT OUT   kakia_core
.ends kakia

.subckt kakia_core AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10
+      T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T3_4 T3_3 T3_2 T3_1 T3_0 PD
+      O1 A1OUT O2 A2OUT O3

*------------------------------------------------------------------------------
* Shifter outputs as inner nodes
*------------------------------------------------------------------------------
* always awake: the tap drives follow the shifters, the sequencer's drives
* sit at their awake levels
RG2E   G2H   G2E   1
RG4E   G4H   G4E   1
RG7E   G7H   G7E   1
RG10E  G10H  G10E  1
VCON   CON   AVSS  {vdd}
VCLP   CLP   AVSS  0
XLS    DVDD  AVDD  AVSS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0
+      G2H   G4H   G7H   G10H  T1H5  T1H4  T1H3  T1H2  T1H1  T1H0
+      T3H4  T3H3  T3H2  T3H1  T3H0  ideal_shifters

*------------------------------------------------------------------------------
* Amplifier
*------------------------------------------------------------------------------
* bias pin load, about the diode's 0.5 V
RIB    AVDD  IBIAS 1meg

* input followers
E1     O1    AVSS  INN   AVSS  1
E2     O2    AVSS  INP   AVSS  1
RL1    A1OUT AVSS  100k
RL2    A2OUT AVSS  100k

* gain from the shifter outputs, one pole, output resistance
BSET   SET   AVSS  V = v(VREF) + (v(INP) - v(INN))
+                      * (2*(1 + {ideal_error2})*v(G2H) + 4*(1 + {ideal_error4})*v(G4H)
+                       + 7*(1 + {ideal_error7})*v(G7H) + 10*(1 + {ideal_error10})*v(G10H)) / {vdd}
RP     SET   POLE  1k
CP     POLE  AVSS  {1/(2*3.14159265358979*1k*ideal_pole)}
EO     DRIVE AVSS  POLE  AVSS  1
RO     DRIVE O3    {ideal_rout}
.ends kakia_core
