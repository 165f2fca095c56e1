*------------------------------------------------------------------------------
* dac_wake.sp  --  power-down ties and wake-up assist of a trim DAC
*------------------------------------------------------------------------------
.subckt dac_wake AVDD AVSS VBP NR VBD BON BONB params: replicas=16

*------------------------------------------------------------------------------
* Power-down ties
*------------------------------------------------------------------------------
* The reference mirror's diode to AVSS and the units' gate line to AVDD, so
* that neither floats and every unit sits at Vsg = 0.
XTN    NR    BONB  AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XTP    VBD   BON   AVDD  AVDD  sg13_hv_pmos  w=2u    l=0.45u

*------------------------------------------------------------------------------
* Window
*------------------------------------------------------------------------------
* The assist runs for about 100 us after the bias comes on. 5 nA from a
* 1 um / 25 um copy of the bias diode charges 0.3 pF to the inverter's
* threshold; the slow edge costs a crowbar current of tens of nA, once.
XWC    WT    VBP   AVDD  AVDD  sg13_hv_pmos  w=0.5u  l=75u
XWR    WT    BONB  AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XWK    WT    AVSS              cap_cmim      w=12u   l=12u
* inverter with long devices, to hold that crowbar current down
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
* On 28 nA alone the units' 50 pF of gate would slew for 800 us and then
* settle with C/gm = 60 us. A replica of the units (same device, same
* current density) compares the gate line with the reference: while the
* replica carries less than its share, the shortfall is mirrored 50 times
* onto the line as a pull-down, which ends by itself as the line reaches its
* level. It only ever pulls down, since the line starts from AVDD.
XR     E     VBD   AVDD  AVDD  sg13_hv_pmos  w=20u   l=10u  m={replicas}
* The replica's share, 7 nA, is a quarter of XMR's 28 nA, taken by XQP at
* about a fifth of XMR's W/L. At a quarter of it the share came out
* 20 % high at tt and the assist held the line 6 mV low, which then took
* the reference's own 60 us time constant to recover. At 2u/45u the
* largest-offset draw at tt stopped 1.8 mV high and woke in 227 us; 2u/43u
* (5 % more share) woke it in 134 us. A small nMOS mirror turns the share
* round in a few microseconds; through the reference's own mirror (NR,
* 1 pF from AVSS on 28 nA) it took 30 us.
* XQP's drain is switched, not its source or gate: a source switch swung
* the channel under its 0.7 pF of gate, and a gate switch joined VBP to AVDD
* for an instant, and either kicked VBP, and with it OUT by 1 mV, as the
* window closed.
XQP    QD    VBP   AVDD  AVDD  sg13_hv_pmos  w=2u    l=43u
XQE    Q     WAKEB QD    AVDD  sg13_hv_pmos  w=1u    l=0.45u
XQN    Q     Q     AVSS  AVSS  sg13_hv_nmos  w=2u    l=8u
XS     E     Q     AVSS  AVSS  sg13_hv_nmos  w=2u    l=8u
* shortfall mirrored 10 times, then 5 times
XP1    E     E     AVDD  AVDD  sg13_hv_pmos  w=1u    l=1u
XP2    F     E     AVDD  AVDD  sg13_hv_pmos  w=1u    l=1u   m=10
XN3    F     F     AVSS  AVSS  sg13_hv_nmos  w=1u    l=1u
* The window switch sits under the mirror, so that its edges reach the
* gate line only through XN4: beside the line, its charge at the window's
* end moved OUT by 1 mV at slow_cold.
XN4    VBD   F     AD    AVSS  sg13_hv_nmos  w=1u    l=1u   m=5
XNE    AD    WAKE  AVSS  AVSS  sg13_hv_nmos  w=2u    l=0.45u
* A bleed of about 2 nA turns the mirror off at once as the shortfall ends.
* Without it the mirror's gate decayed for 100 us and pulled the line 1 mV
* past its level.
XBL    F     Q     AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=8u
* Outside the window Q, F and AD are held at AVSS. Left to a diode at zero
* current (Q, F) or between two off devices (AD), each sat at a leakage
* level, and at slow_cold Newton could not find the operating point of the
* whole macro on some mismatch draws (each op then fell back to a power-up
* transient). With Q alone held, two draws of ten still failed; holding F
* as well cured the one draw tried. XKA leaves no node of the cell to
* leakage, but with it AD sits at AVSS in both states (XNE or XKA conducts),
* so XNE no longer opens: the window now ends through XQE and XKF. XNE and
* XKA could give way to a wire; that change moves every later device's
* mismatch draw and was not made with this one.
XKQ    Q     WAKEB AVSS  AVSS  sg13_hv_nmos  w=0.3u  l=0.45u
XKF    F     WAKEB AVSS  AVSS  sg13_hv_nmos  w=0.3u  l=0.45u
XKA    AD    WAKEB AVSS  AVSS  sg13_hv_nmos  w=0.3u  l=0.45u
.ends dac_wake
