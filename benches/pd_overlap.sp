* pd_overlap -- KAKIA switch drives through resets, power-downs and DVDD loss
*------------------------------------------------------------------------------
* pd_overlap.sp  --  switch overlaps through every way into power-down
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
* Events
*------------------------------------------------------------------------------
* A  20 us    reset with the clock stopped: power-down from the reset
* B  100 us   clock burst with pd_in low: wake-up without a load
* C  300 us   burst with pd_in high: power-down
* D  400 us   burst with pd_in low: wake-up
* E  600 us   DVDD off in 1 us, back at 700 us; the logic stays in reset
*             from 600 to 721 us, as the microcontroller holds it while DVDD
*             is absent, and the clock is stopped
* F  750 us   burst: load and wake-up
* G  900 us   DVDD off in 1 ms
* The macro's DVDD (DV) has a source of its own; rig.sp's DVDD stays idle.
VDV    DV    0     pwl(0 {dvdd} 600u {dvdd} 601u 0 700u 0 701u {dvdd} 900u {dvdd} 1900u 0)
VCLKB  CLK   CLKC  pulse(0 1 99.9u  5n 5n 20n 50n 8)
VCLKC  CLKC  CLKD  pulse(0 1 299.9u 5n 5n 20n 50n 8)
VCLKD  CLKD  CLKF  pulse(0 1 399.9u 5n 5n 20n 50n 8)
VCLKF  CLKF  0     pulse(0 1 749.9u 5n 5n 20n 50n 8)
VRSTN  RSTN  0     pwl(0 0 0.5u 0 0.505u 1 20u 1 20.005u 0 21u 0 21.005u 1
+                      600u 1 600.005u 0 721u 0 721.005u 1)
VLOAD  LOAD  0     pwl(0 0 749.98u 0 749.985u 1 750.03u 1 750.035u 0)
VPDIN  PDIN  0     pwl(0 0 299.98u 0 299.985u 1 399.98u 1 399.985u 0)

*------------------------------------------------------------------------------
* Control logic
*------------------------------------------------------------------------------
* kakia_ctrl in Icarus drives every pin. The logic's outputs run on DVDD,
* so each pin is its output level times DVDD, and falls with it.
* inputs: clk rst_n load pd_in gain[1:0] t1[5:0] t3[4:0]; gain 10, codes
* 32 and 16 loaded at F
AIN    [CLK   RSTN  LOAD  PDIN  ONE   ONE   ONE   0     0     0     0     0
+       ONE   0     0     0     0]
+      [dclk  drstn dload dpdin dgn1  dgn0  dc15  dc14  dc13  dc12  dc11  dc10
+       dc34  dc33  dc32  dc31  dc30]  logic_in
VONE   ONE   0     1
.model logic_in  adc_bridge in_low=0.5 in_high=0.5

* d_cosim holds every output at 0 until after the operating point: the macro
* starts awake at gain 2 (g2 crosses inverted) with codes 0.
ACTRL  [dclk  drstn dload dpdin dgn1  dgn0  dc15  dc14  dc13  dc12  dc11  dc10
+       dc34  dc33  dc32  dc31  dc30]
+      [~qg2  qg4   qg7   qg10  qt15  qt14  qt13  qt12  qt11  qt10
+       qt34  qt33  qt32  qt31  qt30  qpd]  kakia_ctrl
.model kakia_ctrl d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/logic/kakia_ctrl_cosim.vvp"]
* trtol 1 for the analog part too: at 7, the run stopped with a timestep
* too small where IBIAS's switches change over.
.option xtrtol=1 trtol=1

AOUT   [qg2   qg4   qg7   qg10  qt15  qt14  qt13  qt12  qt11  qt10
+       qt34  qt33  qt32  qt31  qt30  qpd]
+      [LG2   LG4   LG7   LG10  LT15  LT14  LT13  LT12  LT11  LT10
+       LT34  LT33  LT32  LT31  LT30  LPD]  logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n

* each pin through 1 kOhm from its output level times DVDD
.subckt pin LEVEL DVDD PIN
BDRV   DRV   0     v = v(LEVEL)*v(DVDD)
RDRV   DRV   PIN   1k
.ends pin
XPG2   LG2   DV    G2    pin
XPG4   LG4   DV    G4    pin
XPG7   LG7   DV    G7    pin
XPG10  LG10  DV    G10   pin
XPT15  LT15  DV    T1_5  pin
XPT14  LT14  DV    T1_4  pin
XPT13  LT13  DV    T1_3  pin
XPT12  LT12  DV    T1_2  pin
XPT11  LT11  DV    T1_1  pin
XPT10  LT10  DV    T1_0  pin
XPT34  LT34  DV    T3_4  pin
XPT33  LT33  DV    T3_3  pin
XPT32  LT32  DV    T3_2  pin
XPT31  LT31  DV    T3_1  pin
XPT30  LT30  DV    T3_0  pin
XPPD   LPD   DV    PD    pin

*------------------------------------------------------------------------------
* Macro
*------------------------------------------------------------------------------
VCM    CM    0     {vdd/2}
RINP   CM    INP   1k
RINN   CM    INN   1k
RVREF  CM    VREF  1k
* starting point (nodeset.inc): at the operating point d_cosim holds its
* outputs at 0, so gain 2 and codes 0; the control section sets the
* header's temperature
.param gain        = 2
.param code1       = 0
.param code3       = 0
.param common      = {vdd/2}
.param reference   = {vdd/2}
.param swing       = 0
.param temperature = 27
.include nodeset.inc

XDUT   AVDD  0     DV    INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD    kakia
CL     OUT   0     10p

.control
set num_threads=1

* starting point at the header's temperature (nodeset.inc)
alterparam temperature=$temp
reset

save v(avdd) v(xdut.xcore.pdh) v(xdut.xcore.bon) v(xdut.xcore.bonb) v(xdut.xcore.con) v(xdut.xcore.conb)
+    v(xdut.xcore.clp) v(xdut.xcore.clpb)
tran 0.1u 2000u 0 1u

* A drive conducts once it is more than thr from its off rail, and is fully
* on within thr of the other. thr is 0.1 V under the smallest |Vth| of the
* hv devices, 0.457 V (nMOS, fast_hot).
let thr = 0.35
let rail = v(avdd)
let con_conducts = (v(xdut.xcore.con) gt thr) + (v(xdut.xcore.conb) lt rail - thr) gt 0
let con_full = (v(xdut.xcore.con) gt rail - thr)*(v(xdut.xcore.conb) lt thr)
let clamps = v(xdut.xcore.clpb) lt rail - thr
let biased = (v(xdut.xcore.bon) gt thr) + (v(xdut.xcore.bonb) lt rail - thr) gt 0

* a series switch and its clamp together; bias with a loop not fully closed
let both = con_conducts*clamps
let open = biased*(1 - con_full)
meas tran both_s integ both from=0 to=2000u > /dev/null
meas tran open_s integ open from=0 to=2000u > /dev/null
let switch_clamp_ns = both_s*1e9
let biased_open_ns = open_s*1e9
let pd_overlap_ns = switch_clamp_ns + biased_open_ns
echo "switch_clamp_ns = $&switch_clamp_ns"
echo "biased_open_ns = $&biased_open_ns"
echo "pd_overlap_ns = $&pd_overlap_ns"

* Every event must end in its state: clamped after A, C, E and G, awake
* after B, D and F.
let state_errors = 0
compose check_at values 90u 290u 390u 590u 690u 890u 1990u
compose check_clamped values 1 0 1 0 1 0 1
let k = 0
while k < 7
  let at = check_at[k]
  meas tran level find v(xdut.xcore.clpb) at=$&at > /dev/null
  let clamped = level lt thr
  if clamped ne check_clamped[k]
    let state_errors = state_errors + 1
  end
  unlet level
  let k = k + 1
end
echo "state_errors = $&state_errors"
.endc
.end
