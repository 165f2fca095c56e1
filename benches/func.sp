* func -- KAKIA at gains 2, 4, 7 and 10, read through a sampled load
*------------------------------------------------------------------------------
* func.sp  --  whole-amplifier gain at every setting, sampled output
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
* Control logic
*------------------------------------------------------------------------------
* kakia_ctrl in Icarus sets the gain, trim and power-down pins. Reset powers
* the macro down with gain 2 and mid codes (A1 32, A3 16) from the start,
* and the first clock burst (2 us) wakes it without a load. The bus clock
* (20 MHz) runs in bursts of eight cycles, as the microcontroller gates it
* between writes. The bursts at 500, 900 and 1300 us each load the next
* gain on their third edge, which closes 50 ns before the old one opens. One
* power-down cycle sits between the gain-4 and gain-7 readings: the burst at
* 882 us powers down, and the one at 900 us wakes and loads gain 7.
VCLK0  CLK   CLK1  pulse(0 {dvdd}    1.9u 5n 5n 20n 50n 8)
VCLK1  CLK1  CLK2  pulse(0 {dvdd}  499.9u 5n 5n 20n 50n 8)
VCLKP  CLK2  CLK3  pulse(0 {dvdd}  881.9u 5n 5n 20n 50n 8)
VCLK2  CLK3  CLK4  pulse(0 {dvdd}  899.9u 5n 5n 20n 50n 8)
VCLK3  CLK4  0     pulse(0 {dvdd} 1299.9u 5n 5n 20n 50n 8)
VRSTN  RSTN  0     pwl(0 0 0.5u 0 0.505u {dvdd})
VLOAD  LOAD  0     pwl(0 0  499.98u 0  499.985u {dvdd}  500.03u {dvdd}  500.035u 0
+                            899.98u 0  899.985u {dvdd}  900.03u {dvdd}  900.035u 0
+                           1299.98u 0 1299.985u {dvdd} 1300.03u {dvdd} 1300.035u 0)
VPDIN  PDIN  0     pwl(0 0  881.98u 0  881.985u {dvdd}  899.98u {dvdd}  899.985u 0)
VGAIN1 GAIN1 0     pwl(0 0  899.98u 0  899.985u {dvdd})
VGAIN0 GAIN0 0     pwl(0 0  499.98u 0  499.985u {dvdd}  899.98u {dvdd}  899.985u 0
+                           1299.98u 0 1299.985u {dvdd})

* inputs: clk rst_n load pd_in gain[1:0] t1[5:0] t3[4:0], codes tied to 32 and 16
AIN    [CLK   RSTN  LOAD  PDIN  GAIN1 GAIN0 DVDD  0     0     0     0     0
+       DVDD  0     0     0     0]
+      [dclk  drstn dload dpdin dgn1  dgn0  dc15  dc14  dc13  dc12  dc11  dc10
+       dc34  dc33  dc32  dc31  dc30]  logic_in
* One threshold: an unknown level between two would give Icarus a rising
* edge at 0 to x and another at x to 1.
.model logic_in  adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}

* d_cosim holds every output at 0 until after the operating point, so gain
* 2 crosses inverted (see the wrapper), pd starts awake, and the codes start
* at 0 and reach mid-code some 20 ns into the run, as reset powers down.
ACTRL  [dclk  drstn dload dpdin dgn1  dgn0  dc15  dc14  dc13  dc12  dc11  dc10
+       dc34  dc33  dc32  dc31  dc30]
+      [~qg2  qg4   qg7   qg10  qt15  qt14  qt13  qt12  qt11  qt10
+       qt34  qt33  qt32  qt31  qt30  qpd]  kakia_ctrl
* Outputs follow their clock edge by 10 ns. With d_cosim's default of 1 ns,
* ngspice's steps overran the outputs' times, and the steps cut back behind
* Icarus' time printed a time reversal error, which voids the run.
.model kakia_ctrl d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/logic/kakia_ctrl_cosim.vvp"]

* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present, which
* made this run 30 to 40% longer for the same figures. At 7, the run at
* fast_hot stopped with a timestep too small where IBIAS's switches change
* over at the reset's power-down entry, as pd_overlap did; 3 passes it for
* some 5% more time than 7.
.option xtrtol=3

* DVDD-level pins through 1 kOhm, 10 ns edges. Digital nets take names of
* their own (q...): XSPICE shares one name space with the analog nodes, and a
* digital dg2 would be the analog DG2.
AOUT   [qg2   qg4   qg7   qg10  qt15  qt14  qt13  qt12  qt11  qt10
+       qt34  qt33  qt32  qt31  qt30  qpd]
+      [DG2   DG4   DG7   DG10  DT15  DT14  DT13  DT12  DT11  DT10
+       DT34  DT33  DT32  DT31  DT30  DPD]  logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=10n t_fall=10n
RG2    DG2   G2    1k
RG4    DG4   G4    1k
RG7    DG7   G7    1k
RG10   DG10  G10   1k
RT15   DT15  T1_5  1k
RT14   DT14  T1_4  1k
RT13   DT13  T1_3  1k
RT12   DT12  T1_2  1k
RT11   DT11  T1_1  1k
RT10   DT10  T1_0  1k
RT34   DT34  T3_4  1k
RT33   DT33  T3_3  1k
RT32   DT32  T3_2  1k
RT31   DT31  T3_1  1k
RT30   DT30  T3_0  1k
RPD    DPD   PD    1k

* starting point (nodeset.inc): at the operating point d_cosim holds its
* outputs at 0, which closes gain 2 (crossed inverted) and leaves both codes
* at 0; the control section sets the header's temperature
.param gain        = 2
.param code1       = 0
.param code3       = 0
.param common      = {vdd/2}
.param reference   = {vdd/2}
.param swing       = 0
.param temperature = 27
.include nodeset.inc

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD    kakia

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

* starting point at the header's temperature (nodeset.inc)
alterparam temperature=$temp
reset
save v(smp) v(inp) v(inn) v(avdd)
save v(xdut.xcore.g2e) v(xdut.xcore.g4e) v(xdut.xcore.g7e) v(xdut.xcore.g10e) v(xdut.xcore.clp) v(xdut.xcore.con)
tran 0.2u 1700u
let vdiff = v(inp) - v(inn)

* tap switches at AVDD level: time with no tap closed while the input
* switches connect, and with two (in power-down every tap is open on
* purpose, and at a wake-up the taps close before the inputs connect)
let half = v(avdd)/2
let closed = (v(xdut.xcore.g2e) gt half) + (v(xdut.xcore.g4e) gt half)
let closed = closed + (v(xdut.xcore.g7e) gt half) + (v(xdut.xcore.g10e) gt half)
let none = (closed eq 0)*(v(xdut.xcore.con) gt half)
let several = closed gt 1
meas tran none_s integ none from=0 to=1700u
meas tran several_s integ several from=0 to=1700u
let taps_open_ns = none_s*1e9
let taps_overlap_ns = several_s*1e9
echo "taps_open_ns = $&taps_open_ns"

* time clamped, the reset's power-down and the cycle before gain 7
let clamped = v(xdut.xcore.clp) gt half
meas tran clamped_s integ clamped from=0 to=1700u
let clamped_us = clamped_s*1e6
echo "clamped_us = $&clamped_us"
echo "taps_overlap_ns = $&taps_overlap_ns"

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
