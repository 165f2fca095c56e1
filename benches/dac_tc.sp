KAKIA trim steps over temperature
*------------------------------------------------------------------------------
* dac_tc.sp  --  each DAC's step at its op-amp's input, -40/27/85 C
*------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/opamp.sp
.include ../cells/trim_dac6.sp
.include ../cells/trim_dac5.sp
.include ../cells/dac_ref.sp

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
VDD    AVDD    0       {vdd}
IB     IBIAS   0       500n
RB     IBIAS   0       100meg
* bias on: BON at AVDD, BONB at AVSS
XB     AVDD    0       IBIAS   VBP   AVDD  0     bias

*------------------------------------------------------------------------------
* Op-amps as followers
*------------------------------------------------------------------------------
* A1 with A1's DAC and A3 with A3's, each a follower at half supply, so
* that OUT - VCM is the op-amp's offset with its DAC's correction. The
* crossing of A1's DAC at the top level only turns the sign round.
VCM    CM      0       {vdd/2}
XA1    AVDD    0       VBP     CM    O1    O1    TR1A  TR1B  AVDD  0     AVDD  0     opamp
XA3    AVDD    0       VBP     CM    O3    O3    TR3A  TR3B  AVDD  0     AVDD  0     opamp

*------------------------------------------------------------------------------
* Trim DACs and their reference
*------------------------------------------------------------------------------
* Every bit of both DACs follows VT: code 0 with VSEL at 0, full code at 1.
VSEL   SEL     0       0
BT     VT      0       V = v(AVDD) * v(SEL)
BTB    VTB     0       V = v(AVDD) * (1 - v(SEL))
XD1    AVDD    0       TR1A    TR1B
+      VT      VT      VT      VT    VT    VT
+      VTB     VTB     VTB     VTB   VTB   VTB
+      NR      VBD1    VBC1    trim_dac6
XD3    AVDD    0       TR3A    TR3B
+      VT      VT      VT      VT    VT
+      VTB     VTB     VTB     VTB   VTB
+      NR      VBD3    VBC3    trim_dac5
XREF   AVDD    0       VBP     NR    0       dac_ref

*------------------------------------------------------------------------------
* Starting point
*------------------------------------------------------------------------------
* The levels of benches/levels.inc at each temperature of the sweep.
.param temperature = 27
.include levels.inc
.nodeset v(vbp)={vdd - vsg_bias}
.nodeset v(xa1.tail)={vdd/2 + vsg_pair}   v(xa3.tail)={vdd/2 + vsg_pair}
.nodeset v(tr1a)={vload_a}   v(tr1b)={vload_b}   v(tr3a)={vload_a}   v(tr3b)={vload_b}
.nodeset v(o1)={vdd/2}       v(o3)={vdd/2}
.nodeset v(nr)={vgs_dac}
.nodeset v(vbd1)={vdd - vsg_dac}           v(vbd3)={vdd - vsg_dac - 0.028}
.nodeset v(vbc1)={vdd - vsg_dac - vsg_casc}
.nodeset v(vbc3)={vdd - vsg_dac - 0.028 - vsg_casc - 0.040}
* each unit's drain at the gate line's level, where its cascode holds it;
* without them one draw at ss, 3.0 V and 27 C went by gmin stepping
.nodeset v(xd1.u5)={vdd - vsg_dac}  v(xd1.u4)={vdd - vsg_dac}  v(xd1.u3)={vdd - vsg_dac}
.nodeset v(xd1.u2)={vdd - vsg_dac}  v(xd1.u1)={vdd - vsg_dac}  v(xd1.u0)={vdd - vsg_dac}
.nodeset v(xd3.u4)={vdd - vsg_dac - 0.028}  v(xd3.u3)={vdd - vsg_dac - 0.028}
.nodeset v(xd3.u2)={vdd - vsg_dac - 0.028}  v(xd3.u1)={vdd - vsg_dac - 0.028}
.nodeset v(xd3.u0)={vdd - vsg_dac - 0.028}
.nodeset v(xref.ga)={vgs_ref}   v(xref.gb)={vgs_ref + 0.019}   v(xref.rt)={vgs_ref + vsg_pair}
* the replica's inner nodes and B's diode; without them both points at
* ss, 3.0 V and 27 C went by gmin stepping on half the draws
.nodeset v(xref.sa)={vgs_ref + vsg_pair - 0.065}   v(xref.sb)={vgs_ref + vsg_pair - 0.065}
.nodeset v(xref.db)={vgs_dac + 0.05}

*------------------------------------------------------------------------------
* Steps
*------------------------------------------------------------------------------
* The header's process, supply and passives; the temperature is the sweep's.
* A step is the full-code span over the number of codes, in uV at the
* op-amp's input. The drift is the larger departure of the two ends from
* the 27 C step, in %, with its sign.
.control
set num_threads=1
let s1 = vector(3)
let s3 = vector(3)
let lo1 = vector(3)
let lo3 = vector(3)
let k = 0
let done = 0
foreach t -40 27 85
  alterparam temperature=$t
  reset
  option temp=$t
  alter vsel dc = 0
  op
  let lo1[k] = v(o1) - v(cm)
  let lo3[k] = v(o3) - v(cm)
  alter vsel dc = 1
  op
  let s1[k] = abs(v(o1) - v(cm) - lo1[k]) / 63 * 1e6
  let s3[k] = abs(v(o3) - v(cm) - lo3[k]) / 31 * 1e6
  let k = k + 1
end
if k = 3
  let a1_step_uv = s1[1]
  let a3_step_uv = s3[1]
  let a1_cold_pct = (s1[0] / s1[1] - 1) * 100
  let a1_hot_pct  = (s1[2] / s1[1] - 1) * 100
  let a3_cold_pct = (s3[0] / s3[1] - 1) * 100
  let a3_hot_pct  = (s3[2] / s3[1] - 1) * 100
  let a1_drift_pct = a1_cold_pct
  if abs(a1_hot_pct) > abs(a1_cold_pct)
    let a1_drift_pct = a1_hot_pct
  end
  let a3_drift_pct = a3_cold_pct
  if abs(a3_hot_pct) > abs(a3_cold_pct)
    let a3_drift_pct = a3_hot_pct
  end
  let step_drift_pct = a1_drift_pct
  if abs(a3_drift_pct) > abs(a1_drift_pct)
    let step_drift_pct = a3_drift_pct
  end
  let a1_step_cold_uv = s1[0]
  let a1_step_hot_uv = s1[2]
  let a3_step_cold_uv = s3[0]
  let a3_step_hot_uv = s3[2]
  echo "a1_step_uv = $&a1_step_uv"
  echo "a1_step_cold_uv = $&a1_step_cold_uv"
  echo "a1_step_hot_uv = $&a1_step_hot_uv"
  echo "a3_step_uv = $&a3_step_uv"
  echo "a3_step_cold_uv = $&a3_step_cold_uv"
  echo "a3_step_hot_uv = $&a3_step_hot_uv"
  echo "a1_drift_pct = $&a1_drift_pct"
  echo "a3_drift_pct = $&a3_drift_pct"
  echo "step_drift_pct = $&step_drift_pct"
else
  echo "error: the temperature sweep stopped after $&k of 3 temperatures"
end
.endc

.end
