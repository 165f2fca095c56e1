* kick -- KAKIA charge into the bridge pins at wake-up
*------------------------------------------------------------------------------
* kick.sp  --  wake-up charge into INP and INN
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
* Both pins at half supply through the bridge's 1 kOhm arms; VIP and VIN
* read the current into each pin. VREF at half supply.
VCM    CM    0     {vdd/2}
VIP    CM    BP    0
VIN    CM    BN    0
RINP   BP    INP   1k
RINN   BN    INN   1k
RVREF  CM    VREF  1k

*------------------------------------------------------------------------------
* Pins
*------------------------------------------------------------------------------
* gain 10, mid codes (A1 32, A3 16), held from time 0. PD rises from 5 to
* 6 us and falls from 25 to 26 us: 19 us powered down, in which the clamps
* take the pair gates to AVDD within a microsecond and the pins' current
* dies away.
XG2    G2    dpin
XG4    G4    dpin
XG7    G7    dpin
XG10   G10   dpin  start=1  end=1
XT15   T1_5  dpin  start=1  end=1
XT14   T1_4  dpin
XT13   T1_3  dpin
XT12   T1_2  dpin
XT11   T1_1  dpin
XT10   T1_0  dpin
XT34   T3_4  dpin  start=1  end=1
XT33   T3_3  dpin
XT32   T3_2  dpin
XT31   T3_1  dpin
XT30   T3_0  dpin
VPD    DPD   0     pwl(0 0 5u 0 6u {dvdd} 25u {dvdd} 26u 0)
RPD    DPD   PD    1k

* starting point (nodeset.inc) at the pins of the operating point, awake,
* at the header's temperature, which the control section sets
.param gain        = 10
.param code1       = 32
.param code3       = 16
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

* as in pd.sp: the default trtol of 7 stopped at the power-down entry
.option trtol=1

.control
set num_threads=1

* starting point at the header's temperature (nodeset.inc)
alterparam temperature=$temp
reset

save i(vip) i(vin) v(pd)
tran 0.1u 76u

*------------------------------------------------------------------------------
* Charge into each pin
*------------------------------------------------------------------------------
* From 24 us, powered down and settled, to 10, 20 and 50 us after PD's
* fall (its middle, 25.5 us); each pin's charge is the one at 50 us, and
* the earlier two show that it has stopped growing. The differential part
* is what a bridge with a filter at its pins sees as an offset step.
let qp = integ(i(vip))
let qn = integ(i(vin))
meas tran qp_start find qp at=24u > /dev/null
meas tran qn_start find qn at=24u > /dev/null
foreach after 10 20 50
  let at = 25.5e-6 + $after*1e-6
  meas tran qp_at find qp at=$&at > /dev/null
  meas tran qn_at find qn at=$&at > /dev/null
  let q_inp = (qp_at - qp_start)*1e12
  let q_inn = (qn_at - qn_start)*1e12
  echo "# charge $after us after PD falls: INP $&q_inp pC, INN $&q_inn pC"
  unlet qp_at qn_at
end
let kick_inp_pc = q_inp
let kick_inn_pc = q_inn
let kick_pin_pc = abs(q_inp)
if abs(q_inn) gt kick_pin_pc
  let kick_pin_pc = abs(q_inn)
end
let kick_diff_pc = q_inp - q_inn
echo "kick_inp_pc = $&kick_inp_pc"
echo "kick_inn_pc = $&kick_inn_pc"
echo "kick_pin_pc = $&kick_pin_pc"
echo "kick_diff_pc = $&kick_diff_pc"

* largest current through either pin at the wake-up, either way
let ip = abs(i(vip))
let in = abs(i(vin))
meas tran ip_peak max ip from=25u to=76u > /dev/null
meas tran in_peak max in from=25u to=76u > /dev/null
let kick_peak_ua = ip_peak*1e6
if in_peak gt ip_peak
  let kick_peak_ua = in_peak*1e6
end
echo "kick_peak_ua = $&kick_peak_ua"
.endc
.end
