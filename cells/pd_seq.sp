*------------------------------------------------------------------------------
* pd_seq.sp  --  self-timed power-down sequencer, AVDD level
*------------------------------------------------------------------------------
.subckt pd_seq AVDD AVSS REQ BON BONB CON CONB CLP CLPB

* request input
XRP    REQB   REQ    AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XRN    REQB   REQ    AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=2u
XQP    REQI   REQB   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XQN    REQI   REQB   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u

* rail detectors
XHCP   CONNH  CON    AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XHCN   CONNH  CON    AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=10u
XLCN   CONL   CON    AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XLCP   CONL   CON    AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=10u
XHLP   CLPBNH CLPB   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XHLN   CLPBNH CLPB   AVSS   AVSS   sg13_hv_nmos  w=0.3u  l=10u
XLBN   BONL   BON    AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XLBP   BONL   BON    AVDD   AVDD   sg13_hv_pmos  w=0.3u  l=10u

* bias gate
XB1P   BN1    REQI   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XB2P   BONX   CONNH  BN1    AVDD   sg13_hv_pmos  w=2u    l=0.45u
XB1N   BONX   REQI   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XB2N   BONX   CONNH  AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u

* connect gate
XC1N   CONX   BONL   CN1    AVSS   sg13_hv_nmos  w=1u    l=0.45u
XC2N   CN1    REQI   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XC3N   CN1    CLPBNH AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XC1P   CONX   BONL   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XC2P   CONX   REQI   CP1    AVDD   sg13_hv_pmos  w=2u    l=0.45u
XC3P   CP1    CLPBNH AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u

* clamp gate
XL1N   CLPX   REQI   LN1    AVSS   sg13_hv_nmos  w=1u    l=0.45u
XL2N   LN1    CONL   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XL1P   CLPX   REQI   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u
XL2P   CLPX   CONL   AVDD   AVDD   sg13_hv_pmos  w=1u    l=0.45u

* drivers
XDB1P  BONB   BONX   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDB1N  BONB   BONX   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDB2P  BON    BONB   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDB2N  BON    BONB   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDC1P  CONB   CONX   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDC1N  CONB   CONX   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDC2P  CON    CONB   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDC2N  CON    CONB   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDL1P  CLP    CLPX   AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDL1N  CLP    CLPX   AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
XDL2P  CLPB   CLP    AVDD   AVDD   sg13_hv_pmos  w=2u    l=0.45u
XDL2N  CLPB   CLP    AVSS   AVSS   sg13_hv_nmos  w=1u    l=0.45u
.ends pd_seq
