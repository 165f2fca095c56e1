* func -- KAKIA at gains 2, 4, 7 and 10, read through a sampled load
*------------------------------------------------------------------------------
* func.sp  --  whole-amplifier gain at every setting, sampled output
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
* Differential steps of +-1/G around half supply, each held 200 us, through
* the bridge's 1 kOhm arms; gain 2 from 100 us, 4 from 500 us, 7 from 900 us
* and 10 from 1300 us.
VCM    CM    0     {vdd/2}
VDP    BP    CM    pwl(0 0 100u 0 101u  0.25   300u  0.25   301u -0.25   500u -0.25
+                      501u  0.125  700u  0.125  701u -0.125  900u -0.125
+                      901u  0.0714286 1100u 0.0714286 1101u -0.0714286 1300u -0.0714286
+                     1301u  0.05  1500u  0.05   1501u -0.05)
VDN    BN    CM    pwl(0 0 100u 0 101u -0.25   300u -0.25   301u  0.25   500u  0.25
+                      501u -0.125  700u -0.125  701u  0.125  900u  0.125
+                      901u -0.0714286 1100u -0.0714286 1101u 0.0714286 1300u 0.0714286
+                     1301u -0.05  1500u -0.05   1501u  0.05)
RINP   BP    INP   1k
RINN   BN    INN   1k
RVREF  CM    VREF  1k

*------------------------------------------------------------------------------
* Gain and trim pins
*------------------------------------------------------------------------------
* Each new gain is closed 1 us before the old one opens (make before break).
VG2    DG2   0     pwl(0 {dvdd} 501u {dvdd} 502u 0)
VG4    DG4   0     pwl(0 0 500u 0 501u {dvdd} 901u {dvdd} 902u 0)
VG7    DG7   0     pwl(0 0 900u 0 901u {dvdd} 1301u {dvdd} 1302u 0)
VG10   DG10  0     pwl(0 0 1300u 0 1301u {dvdd})
RG2    DG2   G2    1k
RG4    DG4   G4    1k
RG7    DG7   G7    1k
RG10   DG10  G10   1k

* mid codes (A1 32, A3 16)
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

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  kakia

*------------------------------------------------------------------------------
* Load and sampler
*------------------------------------------------------------------------------
* 10 pF held, 2 pF sampled for 20 us every 100 us and then emptied, as an
* ADC's sampling capacitor is between conversions.
* The load is the customer's, outside the macro, so it stays exactly 10 pF
* and 2 pF at every corner instead of following the kit's cap_cmim corner.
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
save v(smp) v(inp) v(inn)
tran 0.2u 1700u
let vdiff = v(inp) - v(inn)

* sampled output and input at the end of each sample window
meas tran sp2  find v(smp) at=279.9u
meas tran sm2  find v(smp) at=479.9u
meas tran sp4  find v(smp) at=679.9u
meas tran sm4  find v(smp) at=879.9u
meas tran sp7  find v(smp) at=1079.9u
meas tran sm7  find v(smp) at=1279.9u
meas tran sp10 find v(smp) at=1479.9u
meas tran sm10 find v(smp) at=1679.9u
meas tran dp2  find vdiff at=279.9u
meas tran dm2  find vdiff at=479.9u
meas tran dp4  find vdiff at=679.9u
meas tran dm4  find vdiff at=879.9u
meas tran dp7  find vdiff at=1079.9u
meas tran dm7  find vdiff at=1279.9u
meas tran dp10 find vdiff at=1479.9u
meas tran dm10 find vdiff at=1679.9u

* gain error in percent at each setting, and the worst one
let g2_error_pct  = 100*((sp2-sm2)/(dp2-dm2)/2 - 1)
let g4_error_pct  = 100*((sp4-sm4)/(dp4-dm4)/4 - 1)
let g7_error_pct  = 100*((sp7-sm7)/(dp7-dm7)/7 - 1)
let g10_error_pct = 100*((sp10-sm10)/(dp10-dm10)/10 - 1)
let worst = g2_error_pct
if abs(g4_error_pct) gt abs(worst)
  let worst = g4_error_pct
end
if abs(g7_error_pct) gt abs(worst)
  let worst = g7_error_pct
end
if abs(g10_error_pct) gt abs(worst)
  let worst = g10_error_pct
end
echo "g2_error_pct = $&g2_error_pct"
echo "g4_error_pct = $&g4_error_pct"
echo "g7_error_pct = $&g7_error_pct"
echo "g10_error_pct = $&g10_error_pct"
echo "gain_error_pct = $&worst"

* settling of the sampled output to 1 mV after each connection
* The sampler connects at 60 us and every 100 us after, for 20 us. A window's
* settling time runs from its connection to the last instant at which the
* sampled output lies more than 1 mV from its value at the window's end.
let settle_worst = 0
let window = 0
while window lt 17
  let start = 60e-6 + window*100e-6
  let stop = start + 19.9e-6
  meas tran final find v(smp) at=$&stop
  let away = (abs(v(smp) - final) gt 1e-3)*(time ge start)*(time le stop)
  let settle = vecmax(away*time) - start
  if settle lt 0
    echo "Error: the sampled output never moved after the connection at $&start s"
  end
  let start_us = start*1e6
  let settle_us = settle*1e6
  echo "# connection at $&start_us us: settled to 1 mV in $&settle_us us"
  if settle gt settle_worst
    let settle_worst = settle
  end
  unlet final
  let window = window + 1
end
let settle_worst_us = settle_worst*1e6
echo "settle_worst_us = $&settle_worst_us"
.endc
.end
