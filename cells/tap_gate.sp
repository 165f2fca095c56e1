*------------------------------------------------------------------------------
* tap_gate.sp  --  gain tap drive, held open while clamped
*------------------------------------------------------------------------------
.subckt tap_gate AVDD AVSS GL CLP GE GEB

* GE = not (GL or CLP): a tap closes only when its shifter says so and the
* clamps are released, and opens as the clamps close
XNP1   NOR1  GL    AVDD  AVDD  sg13_hv_pmos  w=2u    l=0.45u
XNP2   GE    CLP   NOR1  AVDD  sg13_hv_pmos  w=2u    l=0.45u
XNN1   GE    GL    AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
XNN2   GE    CLP   AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u

* complement for the tap's pMOS
XIP    GEB   GE    AVDD  AVDD  sg13_hv_pmos  w=1u    l=0.45u
XIN    GEB   GE    AVSS  AVSS  sg13_hv_nmos  w=0.5u  l=0.45u
.ends tap_gate
