KAKIA trim_dac6 transfer and linearity
*------------------------------------------------------------------------------
* dac.sp  --  trim_dac6 code sweep, DNL and INL
*------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/trim_dac6.sp
.include ../cells/dac_ref.sp

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
VDD    AVDD    0       {vdd}
VDAC   DACVDD  0       {vdd}
IB     IBIAS   0       500n
RB     IBIAS   0       100meg
* bias on: BON at AVDD, BONB at AVSS
XB     AVDD    0       IBIAS   VBP   AVDD  0     bias

* load nodes
* Sources stand in for the op-amp's load nodes, which are low-impedance at DC
* in the closed loop (TRA the mirror diode, TRB its output).
VTRA   TRA     0       1.0
VTRB   TRB     0       0.6

*------------------------------------------------------------------------------
* Code pins
*------------------------------------------------------------------------------
* The swept source VCODE holds the code. Each bit and its complement are
* decoded at AVDD levels and reach the DAC through 1 kOhm.
VCODE  CODE    0       0
BB5    TS5     0       V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BB4    TS4     0       V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BB3    TS3     0       V = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
BB2    TS2     0       V = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
BB1    TS1     0       V = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
BB0    TS0     0       V = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
BC5    TSB5    0       V = {vdd} - v(ts5)
BC4    TSB4    0       V = {vdd} - v(ts4)
BC3    TSB3    0       V = {vdd} - v(ts3)
BC2    TSB2    0       V = {vdd} - v(ts2)
BC1    TSB1    0       V = {vdd} - v(ts1)
BC0    TSB0    0       V = {vdd} - v(ts0)
RT5    TS5     T5      1k
RT4    TS4     T4      1k
RT3    TS3     T3      1k
RT2    TS2     T2      1k
RT1    TS1     T1      1k
RT0    TS0     T0      1k
RTB5   TSB5    TB5     1k
RTB4   TSB4    TB4     1k
RTB3   TSB3    TB3     1k
RTB2   TSB2    TB2     1k
RTB1   TSB1    TB1     1k
RTB0   TSB0    TB0     1k

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
XDAC   DACVDD  0       TRA     TRB
+      T5      T4      T3      T2    T1    T0
+      TB5     TB4     TB3     TB2   TB1   TB0
+      NR      VBD     VBC     trim_dac6
* the reference on AVDD, so that VDAC reads the DAC alone
XREF   AVDD    0       VBP     NR    0       dac_ref

*------------------------------------------------------------------------------
* Starting point
*------------------------------------------------------------------------------
* The levels of benches/levels.inc at the header's temperature, which the
* control section sets. From zero, one draw in ten at tt went by gmin
* stepping.
.param temperature = 27
.include levels.inc
.nodeset v(nr)={vgs_dac}   v(vbd)={vdd - vsg_dac}   v(vbc)={vdd - vsg_dac - vsg_casc}
* each unit's drain at the gate line's level, where its cascode holds it
.nodeset v(xdac.u5)={vdd - vsg_dac}  v(xdac.u4)={vdd - vsg_dac}  v(xdac.u3)={vdd - vsg_dac}
.nodeset v(xdac.u2)={vdd - vsg_dac}  v(xdac.u1)={vdd - vsg_dac}  v(xdac.u0)={vdd - vsg_dac}
.nodeset v(xref.ga)={vgs_ref}   v(xref.gb)={vgs_ref + 0.019}   v(xref.rt)={vgs_ref + vsg_pair}
* the replica's inner nodes and B's diode; without them both points at
* ss, 3.0 V and 27 C went by gmin stepping on half the draws
.nodeset v(xref.sa)={vgs_ref + vsg_pair - 0.065}   v(xref.sb)={vgs_ref + vsg_pair - 0.065}
.nodeset v(xref.db)={vgs_dac + 0.05}
.nodeset v(vbp)={vdd - vsg_bias}

*------------------------------------------------------------------------------
* Code sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
alterparam temperature=$temp
reset
save vtra#branch vtrb#branch vdac#branch
dc vcode 0 63 1

* current difference per code
let codes = length(vtrb#branch)
if codes = 64
  let diff = vtrb#branch - vtra#branch
  let step = diff[1,63] - diff[0,62]
  let mean_step = (diff[63] - diff[0]) / 63

  * linearity
  let dnl = abs(step / mean_step - 1)
  let inl = abs((diff - diff[0] - mean_step * vector(64)) / mean_step)
  let dnl_worst = vecmax(dnl)
  let inl_worst = vecmax(inl)

  * figures in nA
  let step_na = mean_step * 1e9
  let span_na = (diff[63] - diff[0]) * 1e9
  let idd_na = vecmax(-vdac#branch) * 1e9
  echo "dnl_worst_lsb = $&dnl_worst"
  echo "inl_worst_lsb = $&inl_worst"
  echo "step_na = $&step_na"
  echo "span_na = $&span_na"
  echo "idd_na = $&idd_na"
else
  echo "error: the code sweep stopped after $&codes of 64 codes"
end
.endc

.end
