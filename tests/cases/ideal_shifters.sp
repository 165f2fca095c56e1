*------------------------------------------------------------------------------
* ideal_shifters.sp  --  ideal level shifters of the test cores
*------------------------------------------------------------------------------
* Each output is AVDD when its pin is above DVDD/2, else 0. ideal_flip
* names one output to invert (1 G2H ... 4 G10H, 5 T1H5 ... 10 T1H0,
* 11 T3H4 ... 15 T3H0), 0 none, and ideal_depth how far it moves, as a
* fraction of AVDD (1 a full flip). The smooth step keeps the transient
* free of breakpoints. The flag is a narrow Gaussian of ideal_flip, since
* '==' in a B source gave false for some equal values (7, 15) here.
.subckt ideal_shifters DVDD AVDD AVSS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0
+      G2H   G4H   G7H   G10H  T1H5  T1H4  T1H3  T1H2  T1H1  T1H0
+      T3H4  T3H3  T3H2  T3H1  T3H0
BG2    G2H   AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(G2)   - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 1)**2))
BG4    G4H   AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(G4)   - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 2)**2))
BG7    G7H   AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(G7)   - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 3)**2))
BG10   G10H  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(G10)  - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 4)**2))
BT15   T1H5  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T1_5) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 5)**2))
BT14   T1H4  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T1_4) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 6)**2))
BT13   T1H3  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T1_3) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 7)**2))
BT12   T1H2  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T1_2) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 8)**2))
BT11   T1H1  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T1_1) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 9)**2))
BT10   T1H0  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T1_0) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 10)**2))
BT34   T3H4  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T3_4) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 11)**2))
BT33   T3H3  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T3_3) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 12)**2))
BT32   T3H2  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T3_2) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 13)**2))
BT31   T3H1  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T3_1) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 14)**2))
BT30   T3H0  AVSS  V = v(AVDD) * abs(0.5*(1 + tanh(50*(v(T3_0) - v(DVDD)/2))) - {ideal_depth}*exp(-100*({ideal_flip} - 15)**2))
.ends ideal_shifters
