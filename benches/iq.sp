* iq -- quiescent AVDD current of KAKIA
*------------------------------------------------------------------------------
* iq.sp  --  AVDD current with no signal, from a transient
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
* Inputs at rest
*------------------------------------------------------------------------------
* Bridge balanced at half supply through its 1 kOhm arms; VREF from 1 kOhm.
VCM    CM    0     {vdd/2}
RINP   CM    INP   1k
RINN   CM    INN   1k
RVREF  CM    VREF  1k

* gain 10, mid codes (A1 32, A3 16)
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

* starting point (nodeset.inc) at the pins of the operating point, codes
* still low, at the header's temperature, which the control section sets
.param gain        = 10
.param code1       = 0
.param code3       = 0
.param common      = {vdd/2}
.param reference   = {vdd/2}
.param swing       = 0
.param temperature = 27
.include nodeset.inc

* awake
XPD    PD    dpin  end=0

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD    kakia
* customer's 10 pF, fixed at every corner
CL     OUT   0     10p

.control
set num_threads=1

* starting point at the header's temperature (nodeset.inc)
alterparam temperature=$temp
reset

save i(vavdd) i(vdvdd)
tran 1u 400u
meas tran iavdd avg i(vavdd) from=300u to=400u
meas tran idvdd avg i(vdvdd) from=300u to=400u
let ivdd = -iavdd*1e6
let idvdd_na = -idvdd*1e9
echo "ivdd_ua = $&ivdd"
echo "idvdd_na = $&idvdd_na"
.endc
.end
