* curve_step -- KAKIA output step at gain 10 through the sampler
*------------------------------------------------------------------------------
* step.sp  --  +-1 V output step at gain 10, sampled load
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
* +100 mV across the bridge at 50 us, -100 mV at 250 us: +-1 V at the output
VCM    CM    0     {vdd/2}
VDP    BP    CM    pwl(0 0 50u 0 51u  0.05  250u  0.05  251u -0.05)
VDN    BN    CM    pwl(0 0 50u 0 51u -0.05  250u -0.05  251u  0.05)
RINP   BP    INP   1k
RINN   BN    INN   1k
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
* Load and sampler
*------------------------------------------------------------------------------
* 10 pF held, 2 pF sampled for 20 us every 100 us and emptied in between
CL     OUT   0     10p
CS     SMP   0     2p
XSN    OUT   CK    SMP   0     sg13_hv_nmos  w=2u  l=0.5u
XSP    OUT   CKB   SMP   AVDD  sg13_hv_pmos  w=4u  l=0.4u
XRS    SMP   RST   0     0     sg13_hv_nmos  w=2u  l=0.5u
VCK    DCK   0     pulse(0 {vdd} 60u 10n 10n 20u 100u)
VCKB   DCKB  0     pulse({vdd} 0 60u 10n 10n 20u 100u)
VRST   DRST  0     pulse(0 {vdd} 85u 10n 10n 10u 100u)
RCK    DCK   CK    100
RCKB   DCKB  CKB   100
RRST   DRST  RST   100

.control
set num_threads=1
save v(out) v(smp) v(vref) v(inp) v(inn)
tran 0.1u 450u
let output = v(out) - v(vref)
let sampled = v(smp) - v(vref)
meas tran high find output at=240u
meas tran low find output at=440u
echo "high_v = $&high"
echo "low_v = $&low"
wrdata curve_step.txt output sampled
.endc
.end
