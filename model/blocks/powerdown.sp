* powerdown -- KAKIA powered down: AVDD current and the released output
*------------------------------------------------------------------------------
* powerdown.sp  --  power-down current and OUT's path to VREF
*------------------------------------------------------------------------------
* model/params.py puts the corner's header, the cells' netlist, the macro's
* top level, the benches' rig and nodeset.inc after the title line.

*------------------------------------------------------------------------------
* Macro, powered down from 2 us
*------------------------------------------------------------------------------
VCM    CM    0     {vdd/2}
RINP   CM    INP   1k
RINN   CM    INN   1k
RVREF  CM    VREF  1k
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
XPD    PD    dpin  end=1
* starting point (nodeset.inc), awake; the control section sets the
* header's temperature
.param gain        = 10
.param code1       = 32
.param code3       = 16
.param common      = {vdd/2}
.param reference   = {vdd/2}
.param swing       = 0
.param temperature = 27

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD    kakia
CL     OUT   0     10p

* 10 nA into the released OUT from 300 us
IOUT   0     OUT   pwl(0 0 300u 0 301u 10n)

* The default trtol of 7 stopped at the power-down entry at fast_hot with a
* timestep too small.
.option trtol=1

.control
set num_threads=1
alterparam temperature=$temp
reset
save i(vavdd) v(out) v(vref)
tran 0.5u 800u 0 1u
meas tran iavdd avg i(vavdd) from=200u to=300u > /dev/null
let r = v(out) - v(vref)
meas tran before find r at=299u > /dev/null
meas tran after find r at=799u > /dev/null
let iq_pd_na = -iavdd*1e9
let rpd_mohm = (after - before)/10e-9/1e6
echo "iq_pd_na = $&iq_pd_na"
echo "rpd_mohm = $&rpd_mohm"
.endc
.end
