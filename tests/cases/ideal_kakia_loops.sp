*------------------------------------------------------------------------------
* ideal_kakia_loops.sp  --  KAKIA core of three two-pole ideal op-amps
*------------------------------------------------------------------------------
* A1OUT follows INN and A2OUT follows INP, each through its own unity loop;
* A3's loop sets OUT = VREF + G (A2OUT - A1OUT), G from the shifter
* outputs. Every op-amp is A(s) = A0 k / ((1 + s/p1)(1 + s/p2)) behind
* ideal_rout, where k (ideal_kG) follows the selected gain, so each loop
* gain is A(s) times its load's divider. The gains divide by vdd rather
* than v(AVDD), because source stepping takes AVDD through 0 V.
* Needs ideal_shifters.sp.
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
* Op-amps
*------------------------------------------------------------------------------
* bias pin load
RIB    AVDD  IBIAS 1meg

* loop-gain factor of the selected gain
BK     K     AVSS  V = ({ideal_k2}*v(G2H) + {ideal_k4}*v(G4H) + {ideal_k7}*v(G7H)
+                       + {ideal_k10}*v(G10H)) / {vdd}

* each op-amp in its own unity loop
XA1    INN   A1OUT O1    K     AVSS  ideal_amp  a0={ideal_a0_a1}  p1={ideal_p1_a1}  p2={ideal_p2_a1}
XA2    INP   A2OUT O2    K     AVSS  ideal_amp  a0={ideal_a0_a2}  p1={ideal_p1_a2}  p2={ideal_p2_a2}
XA3    SET   OUT   O3    K     AVSS  ideal_amp  a0={ideal_a0_a3}  p1={ideal_p1_a3}  p2={ideal_p2_a3}

* input stage loads
RL1    A1OUT AVSS  {ideal_rload}
RL2    A2OUT AVSS  {ideal_rload}

* difference target
BSET   SET   AVSS  V = v(VREF) + (v(A2OUT) - v(A1OUT))
+                      * (2*v(G2H) + 4*v(G4H) + 7*v(G7H) + 10*v(G10H)) / {vdd}
.ends kakia_core

*------------------------------------------------------------------------------
* Two-pole op-amp
*------------------------------------------------------------------------------
.subckt ideal_amp INP INN OUT K AVSS params: a0=1e4 p1=100 p2=1meg
EIN    E1    AVSS  INP   INN   1
R1     E1    N1    1k
C1     N1    AVSS  {1/(2*3.14159265358979*1k*p1)}
EMID   E2    AVSS  N1    AVSS  1
R2     E2    N2    1k
C2     N2    AVSS  {1/(2*3.14159265358979*1k*p2)}
BO     DRIVE AVSS  V = {a0} * v(K) * v(N2)
RO     DRIVE OUT   {ideal_rout}
.ends ideal_amp
