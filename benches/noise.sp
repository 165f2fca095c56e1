* noise -- KAKIA input-referred noise at gain 10
*------------------------------------------------------------------------------
* noise.sp  --  input-referred noise density at gain 10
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

*------------------------------------------------------------------------------
* Bridge
*------------------------------------------------------------------------------
VCM    CM    0     {vdd/2}
* One source across the bridge, so that .noise refers to the differential
* input; the 1 kOhm arms stay, as a bridge has them.
VD     BP    CM    dc 0 ac 1
RINP   BP    INP   1k
RINN   CM    INN   1k
RVREF  CM    VREF  1k

*------------------------------------------------------------------------------
* Gain 10, codes set from the control section
*------------------------------------------------------------------------------
* TMSB drives the top bit of each code and TLSB every other bit, so the
* runs at mid codes (32, 16), top codes (63, 31) and zero codes share them.
* The control section sets code1, code3 and the temperature by alterparam
* and reset, so that the pins and the starting point of nodeset.inc move
* together.
.param gain        = 10
.param code1       = 32
.param code3       = 16
.param common      = {vdd/2}
.param reference   = {vdd/2}
.param swing       = 0
.param temperature = 27
.include nodeset.inc

XG2    G2    dpin  end=0
XG4    G4    dpin  end=0
XG7    G7    dpin  end=0
XG10   G10   dpin  start=1  end=1
VMSB   DMSB  0     {dvdd*(code1 >= 32)}
VLSB   DLSB  0     {dvdd*(code1 == 63)}
RMSB   DMSB  TMSB  1k
RLSB   DLSB  TLSB  1k

* awake
XPD    PD    dpin  end=0

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   TMSB  TLSB  TLSB  TLSB  TLSB  TLSB
+      TMSB  TLSB  TLSB  TLSB  TLSB  PD    kakia

*------------------------------------------------------------------------------
* Load
*------------------------------------------------------------------------------
* 10 pF plus the 2 pF sampling capacitor, its switch held closed
* The load is the customer's, outside the macro, so it stays exactly 10 pF
* and 2 pF at every corner instead of following the kit's cap_cmim corner.
CL     OUT   0     10p
CS     SMP   0     2p
XSN    OUT   CK    SMP   0     sg13_hv_nmos  w=2u  l=0.5u
XSP    OUT   0     SMP   AVDD  sg13_hv_pmos  w=4u  l=0.4u
RCK    AVDD  CK    100

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------
* The ac and the noise analysis each solve the operating point; keepopinfo
* keeps the ac's as the plot before it, from which the conditions are read,
* so that no separate op is solved. A .option line: one in the control
* section is lost at each reset.
.option keepopinfo

.control
set num_threads=1

* starting point at the header's temperature (nodeset.inc); each setting
* below is applied by reset
alterparam temperature=$temp

set core = "xdut.xcore"
set gain = 10

* Totals are kept as variables, since a vector lives in one plot only.
set latch_total = 0
set miss_worst = 0
set vn_worst = 0

* The DAC reference's noise splits evenly between the load nodes only at
* mid codes; at either end of a code all of it lands on one side.
foreach c1 32 63 0
  let code = floor($c1/2)
  set c3 = "$&code"
  alterparam code1=$c1
  alterparam code3=$c3
  reset

  * conditions, from the ac's operating point
  ac lin 1 10 10
  set response_plot = $curplot
  setplot previous
  let latch_wrong = 0
  .include conditions.inc
  let total = $latch_total + latch_wrong
  set latch_total = "$&total"
  setplot $response_plot
  let miss = abs(vdb(out) - vdb(inp, inn) - 20*log10($gain))
  if miss gt $miss_worst
    set miss_worst = "$&miss"
  end

  * one frequency point, 1 kHz, with every device's share kept
  noise v(out,vref) vd lin 1 1k 1k 1
  let vn = inoise_spectrum*1e9
  echo "# c1 $c1 c3 $c3: $&vn nV/rtHz at 1 kHz ($curplot)"
  if vn gt $vn_worst
    set vn_worst = "$&vn"
  end

  * shares at the output of one R2 unit and one string unit, at mid codes:
  * the rhigh resistors must make noise in this run
  if $c1 eq 32
    let r2_unit_nv = onoise_n.xdut.xcore.xdif.xr2a1.nr1*1e9
    let string_unit_nv = onoise_n.xdut.xcore.xstr.xr140.nr1*1e9
    echo "vn_mid_nv = $&vn"
    echo "r2_unit_out_nv = $&r2_unit_nv"
    echo "string_unit_out_nv = $&string_unit_nv"
  end
end

echo "latch_wrong = $latch_total"
echo "gain_miss_db = $miss_worst"
echo "vn_1k_nv = $vn_worst"
.endc
.end
