*------------------------------------------------------------------------------
* ls_up.sp  --  DVDD to AVDD level shifter, true and complement
*------------------------------------------------------------------------------
.subckt ls_up DVDD AVDD AVSS IN OUT OUTB

* input inverter
* minimum hv length; the pMOS twice as wide, so that the inverter still
* switches near mid-rail with only 1.08 V of DVDD
XIP    INB    IN     DVDD   DVDD   sg13_hv_pmos  w=1.2u  l=0.45u
XIN    INB    IN     AVSS   AVSS   sg13_hv_nmos  w=0.6u  l=0.45u

* pull-downs
* Each must win against a fully on latch pMOS with only DVDD on its gate.
* W/L 4.4 against 0.03 still flips at DVDD 0.72 V, ss, -40 C, AVDD 3.6 V.
XMA    OUTB   IN     AVSS   AVSS   sg13_hv_nmos  w=2u    l=0.45u
XMB    OUT    INB    AVSS   AVSS   sg13_hv_nmos  w=2u    l=0.45u

* latch, deliberately weak
XPA    OUTB   OUT    AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=10u
XPB    OUT    OUTB   AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=10u
.ends ls_up
