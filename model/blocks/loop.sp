* loop -- KAKIA's op-amps and trim DACs in their own loops at gain 10
*------------------------------------------------------------------------------
* loop.sp  --  offsets, trim bits, noise and current of the core
*------------------------------------------------------------------------------
* model/params.py puts the corner's header and the cells' netlist after the
* title line. The blocks are joined as in cells/kakia.sp, with sources in
* place of the level shifters.

*------------------------------------------------------------------------------
* Supplies, bias and inputs
*------------------------------------------------------------------------------
* VPIN reads the bias pin's current, which is not the macro's own
VAVDD  AVDD  0     {vdd}
IBIAS  IBX   0     500n
RBIAS  IBX   0     1g
VPIN   IBIAS IBX   0
XBIAS  AVDD  0     IBIAS VBP   AVDD  0     bias

* INN and VREF on CM, INP on VD above it
VCM    CM    0     {vdd/2}
VD     INP   CM    dc 0 ac 1

*------------------------------------------------------------------------------
* Input stage, gain 10
*------------------------------------------------------------------------------
XA1    AVDD  0     VBP   CM    FB1   A1OUT TR1A  TR1B  AVDD  0     AVDD  0     opamp
XA2    AVDD  0     VBP   INP   FB2   A2OUT TR2A  TR2B  AVDD  0     AVDD  0     opamp
XSTR   A1OUT A2OUT FB1   FB2   0     0     0     AVDD  AVDD  AVDD  AVDD  0
+      AVDD  0     gain_string

*------------------------------------------------------------------------------
* Difference amplifier
*------------------------------------------------------------------------------
XA3    AVDD  0     VBP   INP3  INN3  OUT   TR3A  TR3B  AVDD  0     AVDD  0     opamp
XDIF   A1OUT A2OUT INN3  INP3  OUT   CM    0     diff_res
CL     OUT   0     10p

*------------------------------------------------------------------------------
* Sweep points
*------------------------------------------------------------------------------
* One DC sweep of VSEL walks the settings, each point starting Newton from
* the last: a cold operating point of the extracted op-amps needs some
* 12 s of gmin stepping, a warm one a few iterations.
*   0        mid codes (A1 32, A3 16)
*   1        mid codes, 1 uA into OUT
*   2 to 7   A1 bit 0 to 5 switched away from mid code
*   8 to 12  A3 bit 0 to 4 switched away from mid code
VSEL   SEL   0     0
BOUT   0     OUT   I = abs(v(SEL) - 1) < 0.5 ? 1u : 0

*------------------------------------------------------------------------------
* Trim DACs
*------------------------------------------------------------------------------
* A1's DAC is crossed as at the top level. steer drives a bit at its
* mid-code level, inverted at its own sweep point.
.subckt steer AVDD SEL T TB params: mid=0 point=0
BT     T     0     V = v(AVDD) * (abs(v(SEL) - point) < 0.5 ? 1 - mid : mid)
BB     TB    0     V = v(AVDD) - v(T)
.ends steer

XD1    AVDD  0     TR1B  TR1A
+      T15   T14   T13   T12   T11   T10   B15   B14   B13   B12   B11   B10
+      NR    VBD1  VBC1  trim_dac6
XD3    AVDD  0     TR3A  TR3B
+      T34   T33   T32   T31   T30   B34   B33   B32   B31   B30
+      NR    VBD3  VBC3  trim_dac5
XREF   AVDD  0     VBP   NR    0     dac_ref

XP10   AVDD  SEL   T10   B10   steer  mid=0  point=2
XP11   AVDD  SEL   T11   B11   steer  mid=0  point=3
XP12   AVDD  SEL   T12   B12   steer  mid=0  point=4
XP13   AVDD  SEL   T13   B13   steer  mid=0  point=5
XP14   AVDD  SEL   T14   B14   steer  mid=0  point=6
XP15   AVDD  SEL   T15   B15   steer  mid=1  point=7
XP30   AVDD  SEL   T30   B30   steer  mid=0  point=8
XP31   AVDD  SEL   T31   B31   steer  mid=0  point=9
XP32   AVDD  SEL   T32   B32   steer  mid=0  point=10
XP33   AVDD  SEL   T33   B33   steer  mid=0  point=11
XP34   AVDD  SEL   T34   B34   steer  mid=1  point=12

*------------------------------------------------------------------------------
* Level-shifter leakage
*------------------------------------------------------------------------------
* One shifter in each state, on supplies of their own
VLSH   LSHA  0     {vdd}
VLSL   LSLA  0     {vdd}
VLSD   LSD   0     {dvdd}
XLSH   LSD   LSHA  0     LSD   LSH   LSHB  ls_up
XLSL   LSD   LSLA  0     0     LSL   LSLB  ls_up

*------------------------------------------------------------------------------
* Starting point
*------------------------------------------------------------------------------
* The rough values of benches/nodeset.inc, at rest and mid codes, with the
* levels of benches/levels.inc (model/params.py gives its full path): from
* zero each operating point of the extracted op-amps took some 12 s of gmin
* stepping. The control section sets the temperature from the header.
.param temperature = 27
.include levels.inc
.nodeset v(xa1.tail)={vdd/2 + vsg_pair}
.nodeset v(xa2.tail)={vdd/2 + vsg_pair}
.nodeset v(xa3.tail)={vdd/2 + vsg_pair}
.nodeset v(tr1a)={vload_a}          v(tr1b)={vload_b}
.nodeset v(tr2a)={vload_a - 0.006}  v(tr2b)={vload_b}
.nodeset v(tr3a)={vload_a}          v(tr3b)={vload_b}
.nodeset v(vbp)={vdd - vsg_bias}
.nodeset v(fb1)={vdd/2}   v(fb2)={vdd/2}   v(out)={vdd/2}
.nodeset v(inn3)={vdd/2}  v(inp3)={vdd/2}
* the DACs and their reference as in benches/dac_tc.sp; without them some
* tt draws of the model bench went by gmin stepping
.nodeset v(nr)={vgs_dac}
.nodeset v(vbd1)={vdd - vsg_dac}           v(vbd3)={vdd - vsg_dac - 0.028}
.nodeset v(vbc1)={vdd - vsg_dac - vsg_casc}
.nodeset v(vbc3)={vdd - vsg_dac - 0.028 - vsg_casc - 0.040}
.nodeset v(xd1.u5)={vdd - vsg_dac}  v(xd1.u4)={vdd - vsg_dac}  v(xd1.u3)={vdd - vsg_dac}
.nodeset v(xd1.u2)={vdd - vsg_dac}  v(xd1.u1)={vdd - vsg_dac}  v(xd1.u0)={vdd - vsg_dac}
.nodeset v(xd3.u4)={vdd - vsg_dac - 0.028}  v(xd3.u3)={vdd - vsg_dac - 0.028}
.nodeset v(xd3.u2)={vdd - vsg_dac - 0.028}  v(xd3.u1)={vdd - vsg_dac - 0.028}
.nodeset v(xd3.u0)={vdd - vsg_dac - 0.028}
.nodeset v(xref.ga)={vgs_ref}   v(xref.gb)={vgs_ref + 0.019}   v(xref.rt)={vgs_ref + vsg_pair}
.nodeset v(xref.sa)={vgs_ref + vsg_pair - 0.065}   v(xref.sb)={vgs_ref + vsg_pair - 0.065}
.nodeset v(xref.db)={vgs_dac + 0.05}
* each shifter at its input's level; left out, some draws fell back to gmin
* stepping
.nodeset v(lsh)={vdd}     v(lshb)=0        v(lsl)=0         v(lslb)={vdd}

.control
set num_threads=1
alterparam temperature=$temp
reset

* The header's reltol of 1e-4 let Newton stop up to 14 uV short on a
* Kelvin tap after a step; the bit weights need it tighter. From the rough
* start some draws took up to about 200 Newton iterations, past the default
* limit of 100, after which ngspice turns to gmin stepping.
option reltol=1e-6 vntol=1e-9 itl1=300

*------------------------------------------------------------------------------
* Noise, mid codes
*------------------------------------------------------------------------------
* Run ahead of any save: after one, .noise finds no data to keep. At rest
* no current flows in the string or in R2 and R3, so the rhigh resistors
* add thermal noise only; their 1/f noise needs current.
noise v(out,cm) vd dec 1 10 1k 1
setplot noise1
foreach point 0 1 2
  let value = frequency[$point]
  echo "noise_hz_$point = $&value"
  let value = inoise_spectrum[$point]*1e9
  echo "noise_nv_$point = $&value"
end
let value = onoise_n.xdif.xr2a1.nr1[2]*1e9
echo "r2_unit_out_nv = $&value"

*------------------------------------------------------------------------------
* Settings
*------------------------------------------------------------------------------
save v(out) v(cm) v(inp) v(fb1) v(fb2) v(inp3) v(inn3) i(vavdd) i(vpin) i(vlsh) i(vlsl)
dc vsel 0 12 1
let points = length(v(out))
if points = 13
  * at mid codes
  let vos1_uv = (v(cm) - v(fb1))*1e6
  let vos2_uv = (v(inp) - v(fb2))*1e6
  let vos3_uv = (v(inp3) - v(inn3))*1e6
  let out_uv = (v(out) - v(cm))*1e6
  let avdd_ua = -i(vavdd)*1e6
  let bias_pin_ua = i(vpin)*1e6
  let shifter_high_ua = -i(vlsh)*1e6
  let shifter_low_ua = -i(vlsl)*1e6
  foreach name vos1_uv vos2_uv vos3_uv out_uv avdd_ua bias_pin_ua shifter_high_ua shifter_low_ua
    let value = {$name}[0]
    echo "$name = $&value"
  end

  * output moves from mid codes, uV
  let moved = out_uv - out_uv[0]
  foreach point 1 2 3 4 5 6 7 8 9 10 11 12
    let value = moved[$point]
    echo "out_moved_$point = $&value"
  end
else
  echo "error: the sweep stopped after $&points of 13 settings"
end
.endc
.end
