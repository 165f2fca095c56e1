* pd -- KAKIA powered down: supply current and input-pair bias
*------------------------------------------------------------------------------
* pd.sp  --  power-down current and clamped pair, from a transient
*------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/opamp.sp
.include ../cells/trim_dac6.sp
.include ../cells/trim_dac5.sp
.include ../cells/dac_ref.sp
.include ../cells/ls_up.sp
.include ../cells/gain_string.sp
.include ../cells/diff_res.sp
.include ../cells/ls_pd.sp
.include ../cells/pd_seq.sp
.include ../cells/tap_gate.sp
.include ../cells/dac_wake.sp
.include ../cells/kakia.sp
.include rig.sp

* the bench's bias source stops at 300 us
.param bias_stop = 300u

*------------------------------------------------------------------------------
* Bridge
*------------------------------------------------------------------------------
* Both pins at half supply until 500 us, then at AVSS, at AVDD, and INP at
* AVDD with INN at AVSS, 100 us each. VREF stays at half supply.
VP     BP    0     pwl(0 {vdd/2} 500u {vdd/2} 501u 0 600u 0 601u {vdd} 800u {vdd})
VN     BN    0     pwl(0 {vdd/2} 500u {vdd/2} 501u 0 600u 0 601u {vdd} 700u {vdd} 701u 0)
RINP   BP    INP   1k
RINN   BN    INN   1k
VCM    CM    0     {vdd/2}
RVREF  CM    VREF  1k

*------------------------------------------------------------------------------
* Pins
*------------------------------------------------------------------------------
* gain 10, mid codes (A1 32, A3 16); PD rises from 1 to 2 us
XG2    G2    dpin  end=0
XG4    G4    dpin  end=0
XG7    G7    dpin  end=0
XG10   G10   dpin  start=1  end=1
XT15   T1_5  dpin  end=1
XT14   T1_4  dpin  end=0
XT13   T1_3  dpin  end=0
XT12   T1_2  dpin  end=0
XT11   T1_1  dpin  end=0
XT10   T1_0  dpin  end=0
XT34   T3_4  dpin  end=1
XT33   T3_3  dpin  end=0
XT32   T3_2  dpin  end=0
XT31   T3_1  dpin  end=0
XT30   T3_0  dpin  end=0
XPD    PD    dpin  end=1

* starting point (nodeset.inc) at the pins of the operating point, awake,
* codes still low, at the header's temperature, which the control section
* sets. Started at mid codes, the latches began at the other level and the
* point went to gmin stepping.
.param gain        = 10
.param code1       = 0
.param code3       = 0
.param common      = {vdd/2}
.param reference   = {vdd/2}
.param swing       = 0
.param temperature = 27
.include nodeset.inc

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD    kakia
* customer's 10 pF, fixed at every corner
CL     OUT   0     10p

* The default trtol of 7 stopped at the power-down entry at fast_hot with a
* timestep too small.
.option trtol=1

.control
set num_threads=1

* starting point at the header's temperature (nodeset.inc)
alterparam temperature=$temp
reset

save i(vavdd) v(avdd) v(inp) v(inn)
+    v(xdut.xcore.xa1.gp) v(xdut.xcore.xa1.gn) v(xdut.xcore.xa1.tail) v(xdut.xcore.xa1.sa) v(xdut.xcore.xa1.sb)
+    v(xdut.xcore.xa2.gp) v(xdut.xcore.xa2.gn) v(xdut.xcore.xa2.tail) v(xdut.xcore.xa2.sa) v(xdut.xcore.xa2.sb)
+    v(xdut.xcore.xa3.gp) v(xdut.xcore.xa3.gn) v(xdut.xcore.xa3.tail) v(xdut.xcore.xa3.sa) v(xdut.xcore.xa3.sb)
+    v(xdut.xcore.fb1) v(xdut.xcore.fb2)
tran 0.5u 800u 0 1u

* AVDD current, bias source on and off
meas tran ion  avg i(vavdd) from=200u to=300u > /dev/null
meas tran ioff avg i(vavdd) from=400u to=500u > /dev/null
let pd_bias_on_na  = -ion*1e9
let pd_bias_off_na = -ioff*1e9
let pd_current_na = pd_bias_on_na
if pd_bias_off_na gt pd_current_na
  let pd_current_na = pd_bias_off_na
end
echo "pd_bias_on_na = $&pd_bias_on_na"
echo "pd_bias_off_na = $&pd_bias_off_na"
echo "pd_current_na = $&pd_current_na"

* Measures write to /dev/null, so that the log holds only the figures.
* Pair bias at the end of each bridge case: the gate difference of each
* pair, and the largest |Vsg| of its four devices (source-side XM1A and
* XM2A on TAIL, drain-side XM1B and XM2B on SA and SB)
let gate_worst = 0
let vsg_worst = 0
foreach at 499u 599u 699u 799u
  foreach amp 1 2 3
    let gp = v(xdut.xcore.xa{$amp}.gp)
    let gn = v(xdut.xcore.xa{$amp}.gn)
    let tail = v(xdut.xcore.xa{$amp}.tail)
    let sa = v(xdut.xcore.xa{$amp}.sa)
    let sb = v(xdut.xcore.xa{$amp}.sb)
    meas tran gpa find gp at=$at > /dev/null
    meas tran gna find gn at=$at > /dev/null
    meas tran taila find tail at=$at > /dev/null
    meas tran saa find sa at=$at > /dev/null
    meas tran sba find sb at=$at > /dev/null
    let gate = abs(gpa - gna)
    let vsg = abs(taila - gna)
    let other = abs(saa - gna)
    let vsg = vsg*(vsg ge other) + other*(other gt vsg)
    let other = abs(taila - gpa)
    let vsg = vsg*(vsg ge other) + other*(other gt vsg)
    let other = abs(sba - gpa)
    let vsg = vsg*(vsg ge other) + other*(other gt vsg)
    echo "# A$amp at $at: gates $&gpa and $&gna V, |Vsg| worst $&vsg V"
    if gate gt gate_worst
      let gate_worst = gate
    end
    if vsg gt vsg_worst
      let vsg_worst = vsg
    end
    unlet gpa gna taila saa sba
  end
end
let pd_gate_diff_mv = gate_worst*1e3
let pd_vsg_mv = vsg_worst*1e3
echo "pd_gate_diff_mv = $&pd_gate_diff_mv"
echo "pd_vsg_mv = $&pd_vsg_mv"

* Each feedback node against the pin it is tied to in power-down, in the
* same four cases: FB1 on INN, FB2 on INP
let fb_worst = 0
foreach at 499u 599u 699u 799u
  let fb1_off = v(xdut.xcore.fb1) - v(inn)
  let fb2_off = v(xdut.xcore.fb2) - v(inp)
  meas tran fb1a find fb1_off at=$at > /dev/null
  meas tran fb2a find fb2_off at=$at > /dev/null
  echo "# FB at $at: FB1 - INN $&fb1a V, FB2 - INP $&fb2a V"
  if abs(fb1a) gt fb_worst
    let fb_worst = abs(fb1a)
  end
  if abs(fb2a) gt fb_worst
    let fb_worst = abs(fb2a)
  end
  unlet fb1a fb2a
end
let pd_fb_mv = fb_worst*1e3
echo "pd_fb_mv = $&pd_fb_mv"
.endc
.end
