*------------------------------------------------------------------------------
* ls_pd.sp  --  PD pin shifter, power-down when DVDD is absent
*------------------------------------------------------------------------------
.subckt ls_pd DVDD AVDD AVSS VBP IN OUT OUTB

* input inverter
XIP    INB    IN     DVDD   DVDD   sg13_hv_pmos  w=1.2u  l=0.45u
XIN    INB    IN     AVSS   AVSS   sg13_hv_nmos  w=0.6u  l=0.45u

* pull-down stack
XMA    OUT    INB    MID    AVSS   sg13_hv_nmos  w=2u    l=0.45u
XMB    MID    DVDD   AVSS   AVSS   sg13_hv_nmos  w=2u    l=0.45u

* bias pull-up
XPB    OUT    VBP    AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=4u

* latch
XPL    OUT    OUTB   AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=10u

* output inverter
XOP    OUTB   OUT    AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XON    OUTB   OUT    AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
.ends ls_pd
