*------------------------------------------------------------------------------
* ideal_trim_dac6.sp  --  ideal steered-current trim DAC and bias
*------------------------------------------------------------------------------
* Bit k sources ideal_weightK units of ideal_unit (A) from AVDD into TRB
* when T[k] is above TB[k], else into TRA. NR, VBD and VBC are left
* open, so the supply carries the bit currents alone.
.subckt trim_dac6 AVDD AVSS TRA TRB
+ T5 T4 T3 T2 T1 T0 TB5 TB4 TB3 TB2 TB1 TB0 NR VBD VBC

* steered bits
BB5    AVDD  TRB   I = {ideal_unit*ideal_weight5} * 0.5*(1 + tanh(20*(v(T5) - v(TB5))))
BA5    AVDD  TRA   I = {ideal_unit*ideal_weight5} * 0.5*(1 - tanh(20*(v(T5) - v(TB5))))
BB4    AVDD  TRB   I = {ideal_unit*ideal_weight4} * 0.5*(1 + tanh(20*(v(T4) - v(TB4))))
BA4    AVDD  TRA   I = {ideal_unit*ideal_weight4} * 0.5*(1 - tanh(20*(v(T4) - v(TB4))))
BB3    AVDD  TRB   I = {ideal_unit*ideal_weight3} * 0.5*(1 + tanh(20*(v(T3) - v(TB3))))
BA3    AVDD  TRA   I = {ideal_unit*ideal_weight3} * 0.5*(1 - tanh(20*(v(T3) - v(TB3))))
BB2    AVDD  TRB   I = {ideal_unit*ideal_weight2} * 0.5*(1 + tanh(20*(v(T2) - v(TB2))))
BA2    AVDD  TRA   I = {ideal_unit*ideal_weight2} * 0.5*(1 - tanh(20*(v(T2) - v(TB2))))
BB1    AVDD  TRB   I = {ideal_unit*ideal_weight1} * 0.5*(1 + tanh(20*(v(T1) - v(TB1))))
BA1    AVDD  TRA   I = {ideal_unit*ideal_weight1} * 0.5*(1 - tanh(20*(v(T1) - v(TB1))))
BB0    AVDD  TRB   I = {ideal_unit*ideal_weight0} * 0.5*(1 + tanh(20*(v(T0) - v(TB0))))
BA0    AVDD  TRA   I = {ideal_unit*ideal_weight0} * 0.5*(1 - tanh(20*(v(T0) - v(TB0))))
.ends trim_dac6

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------
* NR held by a resistor alone; the ideal DAC does not read it.
.subckt dac_ref AVDD AVSS VBP NR BONB
RNR    NR    AVSS  1meg
.ends dac_ref

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
* BON and BONB, the power-down drives, are left unused.
.subckt bias AVDD AVSS IBIAS VBP BON BONB
RD     AVDD  IBIAS 1meg
RF     IBIAS VBP   100k
.ends bias
