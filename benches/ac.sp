* ac -- KAKIA small-signal bandwidth at gain 10, full load
*------------------------------------------------------------------------------
* ac.sp  --  -3 dB bandwidth at gain 10, sampler connected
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
VDP    BP    CM    dc 0 ac  0.5
VDN    BN    CM    dc 0 ac -0.5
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

* starting point (nodeset.inc) at these pins and bridge, at the header's
* temperature, which the control section sets
.param gain        = 10
.param code1       = 32
.param code3       = 16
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
* Analysis
*------------------------------------------------------------------------------
* The ac solves its operating point itself; keepopinfo keeps it as the plot
* before the ac's, from which the conditions are read, so that the point is
* not solved twice.
.option keepopinfo

.control
set num_threads=1

* starting point at the header's temperature (nodeset.inc)
alterparam temperature=$temp
reset

* gain 10 at mid codes; a run at any other setting fails its own rows
set core = "xdut.xcore"
set gain = 10
set c1 = 32
set c3 = 16
ac dec 40 10 1meg
set response_plot = $curplot
setplot previous
let latch_wrong = 0
.include conditions.inc
echo "latch_wrong = $&latch_wrong"
setplot $response_plot

let response = vdb(out) - vdb(inp, inn)
meas ac gain_db find response at=10
let gain_miss_db = abs(gain_db - 20*log10($gain))
echo "gain_miss_db = $&gain_miss_db"
let corner = gain_db - 3
meas ac bw when response=corner fall=1
let bw_khz = bw/1000
echo "bw_khz = $&bw_khz"
.endc
.end
