* curve_noise -- KAKIA input-referred noise density at gain 10
*------------------------------------------------------------------------------
* noise.sp  --  input noise spectrum at gain 10, mid codes
*------------------------------------------------------------------------------
.include ../../cells/bias.sp
.include ../../cells/opamp.sp
.include ../../cells/trim_dac6.sp
.include ../../cells/trim_dac5.sp
.include ../../cells/dac_ref.sp
.include ../../cells/ls_up.sp
.include ../../cells/gain_string.sp
.include ../../cells/diff_res.sp
.include ../../cells/kakia.sp
.include ../../benches/rig.sp

*------------------------------------------------------------------------------
* Bridge
*------------------------------------------------------------------------------
VCM    CM    0     {vdd/2}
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

* awake
XPD    PD    dpin  end=0

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD    kakia

*------------------------------------------------------------------------------
* Load
*------------------------------------------------------------------------------
CL     OUT   0     10p
CS     SMP   0     2p
XSN    OUT   CK    SMP   0     sg13_hv_nmos  w=2u  l=0.5u
XSP    OUT   0     SMP   AVDD  sg13_hv_pmos  w=4u  l=0.4u
RCK    AVDD  CK    100

.control
set num_threads=1
set core = "xdut.xcore"
set gain = 10
set c1 = 32
set c3 = 16
op
let latch_wrong = 0
.include ../../benches/conditions.inc
echo "latch_wrong = $&latch_wrong"

noise v(out,vref) vd dec 10 1 100k
setplot noise1
let density = inoise_spectrum
wrdata curve_noise.txt density
.endc
.end
