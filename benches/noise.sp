* noise -- KAKIA input-referred noise at gain 10
*------------------------------------------------------------------------------
* noise.sp  --  input-referred noise density at gain 10
*------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/opamp.sp
.include ../cells/trim_dac6.sp
.include ../cells/trim_dac5.sp
.include ../cells/ls_up.sp
.include ../cells/gain_string.sp
.include ../cells/diff_res.sp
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
* Gain 10, mid codes
*------------------------------------------------------------------------------
XG2    G2    dpin  end=0
XG4    G4    dpin  end=0
XG7    G7    dpin  end=0
XG10   G10   dpin  start=1  end=1
XT15   T1_5  dpin  start=1  end=1
XT14   T1_4  dpin  end=0
XT13   T1_3  dpin  end=0
XT12   T1_2  dpin  end=0
XT11   T1_1  dpin  end=0
XT10   T1_0  dpin  end=0
XT34   T3_4  dpin  start=1  end=1
XT33   T3_3  dpin  end=0
XT32   T3_2  dpin  end=0
XT31   T3_1  dpin  end=0
XT30   T3_0  dpin  end=0

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  kakia

*------------------------------------------------------------------------------
* Load
*------------------------------------------------------------------------------
* 10 pF plus the 2 pF sampling capacitor, its switch held closed
XCL    OUT   0     cap_cmim  w=81.6u  l=81.6u
XCS    SMP   0     cap_cmim  w=36.5u  l=36.5u
XSN    OUT   CK    SMP   0     sg13_hv_nmos  w=2u  l=0.5u
XSP    OUT   0     SMP   AVDD  sg13_hv_pmos  w=4u  l=0.4u
RCK    AVDD  CK    100

.control
set num_threads=1
op
let g10_state = v(xdut.xcore.g10h)
echo "g10_level_v = $&g10_state"

* one frequency point, 1 kHz, with every device's share kept
noise v(out,vref) vd lin 1 1k 1k 1
setplot noise1
let vn_1k_nv = inoise_spectrum*1e9
echo "vn_1k_nv = $&vn_1k_nv"

* shares at the output of one R2 unit and one string unit: the rhigh
* resistors must make noise in this run
let r2_unit_nv = onoise_n.xdut.xcore.xdif.xr2a1.nr1*1e9
let string_unit_nv = onoise_n.xdut.xcore.xstr.xr140.nr1*1e9
let pair_a1_nv = onoise_n.xdut.xcore.xa1.xm1a.nsg13_hv_pmos*1e9
echo "r2_unit_out_nv = $&r2_unit_nv"
echo "string_unit_out_nv = $&string_unit_nv"
echo "a1_pair_device_out_nv = $&pair_a1_nv"
.endc
.end
