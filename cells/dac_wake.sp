*------------------------------------------------------------------------------
* dac_wake.sp  --  power-down ties and wake-up assist of a trim DAC
*------------------------------------------------------------------------------
.subckt dac_wake AVDD AVSS VBP NR VBD VBC BON BONB params: replicas=16

*------------------------------------------------------------------------------
* Power-down ties
*------------------------------------------------------------------------------
* The units' gate line and the cascodes' line to AVDD, so that neither
* floats and every unit and cascode sits at Vsg = 0. dac_ref ties NR.
XTP    VBD   BON   AVDD  AVDD  sg13_hv_pmos  w=2u    l=0.45u
XTC    VBC   BON   AVDD  AVDD  sg13_hv_pmos  w=0.5u  l=0.45u

*------------------------------------------------------------------------------
* Window
*------------------------------------------------------------------------------
* The assist's pull-down is let through for 300 to 400 us after the bias
* comes on (tt, fast_hot). 5 nA from a 1 um / 25 um copy of the bias diode
* charges 0.3 pF to the inverter's threshold. Hazard: WT is slow, so the
* inverter and then the WAKE gate (XWNP2, XWNN2) conduct from AVDD to AVSS
* as it passes, and the AVDD current stays above its settled level for
* some hundreds of us after each wake-up and power-up.
XWC    WT    VBP   AVDD  AVDD  sg13_hv_pmos  w=0.5u  l=75u
XWR    WT    BONB  AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XWK    WT    AVSS              cap_cmim      w=12u   l=12u
* inverter with long devices, to limit that current
XWIP   WTB   WT    AVDD  AVDD  sg13_hv_pmos  w=0.3u  l=4u
XWIN   WTB   WT    AVSS  AVSS  sg13_hv_nmos  w=0.3u  l=4u
* WAKE = BON and not WT
XWNP1  WKB   BON   AVDD  AVDD  sg13_hv_pmos  w=0.5u  l=0.45u
XWNP2  WKB   WTB   AVDD  AVDD  sg13_hv_pmos  w=0.5u  l=0.45u
XWNN1  WKB   BON   WKN   AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XWNN2  WKN   WTB   AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XWOP   WAKE  WKB   AVDD  AVDD  sg13_hv_pmos  w=0.5u  l=0.45u
XWON   WAKE  WKB   AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XWBP   WAKEB WAKE  AVDD  AVDD  sg13_hv_pmos  w=0.5u  l=0.45u
XWBN   WAKEB WAKE  AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u

*------------------------------------------------------------------------------
* Assist
*------------------------------------------------------------------------------
* On the reference alone the units' 50 pF of gate would slew for 800 us and
* then settle with C/gm = 60 us. A replica of the units (same device, same
* current density, cascoded as they are) compares the gate line with a
* share of the reference: while the replica carries less than its share,
* the shortfall is mirrored 50 times onto the line as a pull-down, which
* ends by itself as the line reaches its level. It only ever pulls down,
* since the line starts from AVDD.
* The comparison stays on while awake and only the pull-down ends with the
* window: a window that opened the share moved the replica's drain by 0.4 V,
* and through the replica's gate overlap the line by 0.7 mV (OUT 1 mV).
* Awake and settled it carries the replica's 7 nA.
XR     ER    VBD   AVDD  AVDD  sg13_hv_pmos  w=20u   l=10u  m={replicas}
* Its drain on E alone sat 50 mV under AVDD as the shortfall ended, where a
* weak-inversion device at 85 C gives a fifth less, and the line stopped
* 6 mV low.
XRK    E     VBC   ER    AVDD  sg13_hv_pmos  w=0.5u  l=1u   m={replicas}
* The share, a quarter of the reference's 28 nA, is taken by XS from the
* reference diode NR, so it follows the reference over temperature as the
* DACs' own copies do. XS is one 1 um finger of the DACs' 4-finger XMN2:
* a 1 um device against a single 4 um one carried only 76 to 87 % of its
* share (narrow-width Vt).
XQE    E     BON   QS    AVSS  sg13_hv_nmos  w=1u    l=0.45u
XS     QS    NR    AVSS  AVSS  sg13_hv_nmos  w=1u    l=60u
* shortfall mirrored 10 times, then 5 times
XP1    E     E     AVDD  AVDD  sg13_hv_pmos  w=1u    l=1u
XP2    F     E     AVDD  AVDD  sg13_hv_pmos  w=1u    l=1u   m=10
XN3    F     F     AVSS  AVSS  sg13_hv_nmos  w=1u    l=1u
XN4    VBD   F     AVSS  AVSS  sg13_hv_nmos  w=1u    l=1u   m=5
* A bleed of about 2 nA (from the reference diode, so it follows the share)
* turns the mirror off at once as the shortfall ends. Without it the
* mirror's gate decayed for 100 us and pulled the line 1 mV past its
* level; at 1 nA the line still passed its level by 1.4 mV at tt and took
* 159 us to wake, at 2 nA 104 us (largest-offset draw, codes 0/0, schematic
* DACs, pull-down not yet windowed; 148 us in the wake bench as it stands).
XBL    F     NR    AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=50u

*------------------------------------------------------------------------------
* Assist ties
*------------------------------------------------------------------------------
* Powered down E goes to AVDD and QS to AVSS: left to a diode at zero
* current or between two off devices, each sat at a leakage level, and at
* slow_cold Newton could not find the operating point of the whole macro on
* some mismatch draws.
XKE    E     BON   AVDD  AVDD  sg13_hv_pmos  w=0.5u  l=0.45u
XKQ    QS    BONB  AVSS  AVSS  sg13_hv_nmos  w=0.3u  l=0.45u
* Outside the window F is held at AVSS, which ends the pull-down. Always on,
* the pull-down closed a loop of high gain around the line in every
* operating point, and Newton failed on the extracted core at all three
* corners.
XKF    F     WAKEB AVSS  AVSS  sg13_hv_nmos  w=0.3u  l=0.45u
.ends dac_wake
