* curve_gain -- KAKIA gain against frequency at its four settings
*------------------------------------------------------------------------------
* gain.sp  --  closed-loop response at gains 2, 4, 7 and 10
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
VDP    BP    CM    dc 0 ac  0.5
VDN    BN    CM    dc 0 ac -0.5
RINP   BP    INP   1k
RINN   BN    INN   1k
RVREF  CM    VREF  1k

*------------------------------------------------------------------------------
* Gain pins from the control section, mid codes
*------------------------------------------------------------------------------
VG2    DG2   0     {dvdd}
VG4    DG4   0     0
VG7    DG7   0     0
VG10   DG10  0     0
RG2    DG2   G2    1k
RG4    DG4   G4    1k
RG7    DG7   G7    1k
RG10   DG10  G10   1k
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
* the customer's 10 pF plus the 2 pF sampling capacitor, switch closed
CL     OUT   0     10p
CS     SMP   0     2p
XSN    OUT   CK    SMP   0     sg13_hv_nmos  w=2u  l=0.5u
XSP    OUT   0     SMP   AVDD  sg13_hv_pmos  w=4u  l=0.4u
RCK    AVDD  CK    100

.control
set num_threads=1
set core = "xdut.xcore"
op
let level = v(dvdd)
set dvdd_level = "$&level"

* Each setting closes its own tap before the previous one opens, as the
* control logic does, so that the operating point always has a closed loop.
set previous = 2
foreach gain 2 4 7 10
  alter @vg$gain[dc] = $dvdd_level
  if $gain ne $previous
    alter @vg$previous[dc] = 0
  end
  set previous = $gain
  set c1 = 32
  set c3 = 16
  op
  let latch_wrong = 0
  .include ../../benches/conditions.inc
  echo "# gain $gain: latch_wrong $&latch_wrong"
  ac dec 20 10 1meg
  let response = vdb(out) - vdb(inp, inn)
  meas ac gain_db find response at=10
  echo "gain{$gain}_db = $&gain_db"
  wrdata curve_gain_{$gain}.txt response
  unlet gain_db
end
.endc
.end
