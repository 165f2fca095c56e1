*------------------------------------------------------------------------------
* ls_pd.sp  --  PD pin shifter, power-down when DVDD is absent
*------------------------------------------------------------------------------
.subckt ls_pd DVDD AVDD AVSS VBP IN OUT OUTB

* input inverter
* as in ls_up; XIK ties INB low once the latch holds power-down, so that
* INB does not float with DVDD absent. It is weak enough for XIP to lift
* INB to 1 V against it at DVDD 1.08 V when PD falls.
XIP    INB    IN     DVDD   DVDD   sg13_hv_pmos  w=1.2u  l=0.45u
XIN    INB    IN     AVSS   AVSS   sg13_hv_nmos  w=0.6u  l=0.45u
XIK    INB    LAT    AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=20u

* pull-downs
* LAT low needs both INB and DVDD, so DVDD below a threshold releases it
* whatever IN holds. Each stack device is ls_up's 2u/0.45u, which beats the
* 0.3u/10u latch at DVDD 1.08 V, ss, -40 C, AVDD 3.6 V.
XMA    LAT    INB    MID    AVSS   sg13_hv_nmos  w=2u    l=0.45u
XMB    MID    DVDD   AVSS   AVSS   sg13_hv_nmos  w=2u    l=0.45u
* PD high drives LATB low, so that power-down is set by a driven node and
* not by the weak pull-up alone (the operating point depends on it)
XMC    LATB   IN     AVSS   AVSS   sg13_hv_nmos  w=2u    l=0.45u
* holds LATB low once LAT is high, with IN at 0 V when DVDD is absent
XMD    LATB   LAT    AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u

* latch, deliberately weak
XPA    LAT    LATB   AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=10u
XPC    LATB   LAT    AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=10u

* bias pull-up
* 0.3u/4u on VBP carries 15 to 20 nA while the macro is biased (the 10u/2.5u
* diode carries 500 nA); it lifts LAT when DVDD goes. In power-down VBP sits
* at AVDD and it is off, and XMD and XPA hold the state.
XPB    LAT    VBP    AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=4u

* outputs
XOP    OUTB   LAT    AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XON    OUTB   LAT    AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XQP    OUT    OUTB   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XQN    OUT    OUTB   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
.ends ls_pd
