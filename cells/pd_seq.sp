*------------------------------------------------------------------------------
* pd_seq.sp  --  self-timed power-down sequencer, AVDD level
*------------------------------------------------------------------------------
.subckt pd_seq AVDD AVSS REQ BON BONB CON CONB CLP CLPB

*------------------------------------------------------------------------------
* Request input
*------------------------------------------------------------------------------
* strong pMOS, weak nMOS: REQ counts as high only past about two thirds of AVDD
XRP    REQB   REQ    AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XRN    REQB   REQ    AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=2u
XQP    REQI   REQB   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XQN    REQI   REQB   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u

*------------------------------------------------------------------------------
* Rail detectors
*------------------------------------------------------------------------------
* Each is a skewed inverter and two plain ones. The strong device (1u/0.45u)
* against a 0.3u/40u one flips the first stage only once its input is within
* about one threshold of the rail, and the weak device's slow edge gives the
* next phase its delay. The two plain stages keep the weak node off the
* gates below: driven directly, a detector node was kicked 1.4 V below AVSS
* when REQ turned and let CON rise under a half-raised CLP.
* The 37 fF on each detector node is a divider against the long device's
* gate to drain, some 14 fF by its area: without it each 1 ns edge of the input kicked
* the node 1.4 V past its rail, and at slow_cold the transient stopped
* there with a timestep too small.

* CON high: CONNH low once CON is near AVDD
XHC1P  CONHS  CON    AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XHC1N  CONHS  CON    AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=40u
XHC1C  CONHS  AVSS                 cap_cmim      w=5u    l=5u
XHC2P  CONHT  CONHS  AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XHC2N  CONHT  CONHS  AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XHC3P  CONNH  CONHT  AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XHC3N  CONNH  CONHT  AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u

* CON low: CONL high once CON is near AVSS
XLC1N  CONLS  CON    AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XLC1P  CONLS  CON    AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=40u
XLC1C  CONLS  AVDD                 cap_cmim      w=5u    l=5u
XLC2P  CONLT  CONLS  AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XLC2N  CONLT  CONLS  AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XLC3P  CONL   CONLT  AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XLC3N  CONL   CONLT  AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u

* CLPB high: CLPBNH low once CLPB is near AVDD
XHL1P  CLPBHS CLPB   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XHL1N  CLPBHS CLPB   AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=40u
XHL1C  CLPBHS AVSS                 cap_cmim      w=5u    l=5u
XHL2P  CLPBHT CLPBHS AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XHL2N  CLPBHT CLPBHS AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XHL3P  CLPBNH CLPBHT AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XHL3N  CLPBNH CLPBHT AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u

* BON low: BONL high once BON is near AVSS
XLB1N  BONLS  BON    AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XLB1P  BONLS  BON    AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=40u
XLB1C  BONLS  AVDD                 cap_cmim      w=5u    l=5u
XLB2P  BONLT  BONLS  AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XLB2N  BONLT  BONLS  AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XLB3P  BONL   BONLT  AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XLB3N  BONL   BONLT  AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u

*------------------------------------------------------------------------------
* Phase gates
*------------------------------------------------------------------------------
* BON = not REQ and CON on;  CON = (not REQ and CLP off) or BON not off;
* CLP = REQ and CON off.  CON counts as on only with CONB low too, and as
* off only with CONB high too, so CONB goes to the bias and clamp gates
* directly as well. Each device that starts a phase is 0.3u/4u: its slow
* edge lets a drive that turned back part way (REQ reversed) reach its rail
* first. The K devices tie the inner stack nodes that would float in one
* of the two states; at -40 C such nodes stopped the operating point.

* bias gate: NOR of REQ, CON not high, CONB
XB1P   BN1    REQI   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XB2P   BN2    CONNH  BN1    AVDD   sg13_hv_pmos  w=2u    l=0.45u
XB3P   BONX   CONB   BN2    AVDD   sg13_hv_pmos  w=0.3u  l=4u
XB1N   BONX   REQI   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XB2N   BONX   CONNH  AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XB3N   BONX   CONB   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XB1K   BN1    REQI   AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=0.45u
XB2K   BN2    CONNH  AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=0.45u

* connect gate: not ((REQ or CLPB not high) and BON low)
XC1N   CONX   BONL   CN1    AVSS   sg13_hv_nmos  w=0.3u  l=4u
XC2N   CN1    REQI   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XC3N   CN1    CLPBNH AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XC1P   CONX   BONL   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XC2P   CONX   REQI   CP1    AVDD   sg13_hv_pmos  w=0.3u  l=4u
XC3P   CP1    CLPBNH AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XC1K   CN1    BONL   AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=2u
XC2K   CP1    CLPBNH AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=0.45u

* clamp gate: NAND of REQ, CON low, CONB (pMOS 2u on CONB: CONB near AVDD)
XL1N   CLPX   REQI   LN1    AVSS   sg13_hv_nmos  w=1u    l=0.45u
XL2N   LN1    CONL   LN2    AVSS   sg13_hv_nmos  w=1u    l=0.45u
XL3N   LN2    CONB   AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=4u
XL1P   CLPX   REQI   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XL2P   CLPX   CONL   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XL3P   CLPX   CONB   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XL1K   LN1    CONL   AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=0.45u
XL2K   LN2    CONB   AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=0.45u

*------------------------------------------------------------------------------
* Drivers
*------------------------------------------------------------------------------
* 2u/1u edges of about 1 ns into 150 fF and a switch gate. The second
* inverter of the BON and CLP pairs is skewed so that BON falls only once
* BONB is near AVDD and CLPB rises only once CLP is near AVSS; the
* detectors then read each pair from its last net.
XDB1P  BONB   BONX   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDB1N  BONB   BONX   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDB2P  BON    BONB   AVDD   AVDD   sg13_hv_pmos  w=4u    l=0.45u
XDB2N  BON    BONB   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XDC1P  CONB   CONX   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDC1N  CONB   CONX   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDC2P  CON    CONB   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDC2N  CON    CONB   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDL1P  CLP    CLPX   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDL1N  CLP    CLPX   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDL2P  CLPB   CLP    AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XDL2N  CLPB   CLP    AVSS   AVSS   sg13_hv_nmos  w=2u    l=0.45u
.ends pd_seq
