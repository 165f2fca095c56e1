*------------------------------------------------------------------------------
* opamp.sp  --  two-stage Miller op-amp, self-cascoded first stage
*------------------------------------------------------------------------------
.subckt opamp AVDD AVSS VBP INP INN OUT TRA TRB

*------------------------------------------------------------------------------
* Tail
*------------------------------------------------------------------------------
* 1:1 copy of the bias diode, 0.5 uA; Vsd stays above 0.3 V at common mode 1.8 V
XMT    TAIL  VBP   AVDD  AVDD  sg13_hv_pmos  w=10u  l=2.5u

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* Self-cascoded pMOS: the long source-side device sets gm and matching
* (250 um2, 4.5 mV*um / sqrt(250) = 0.28 mV), the wide drain-side device
* holds its drain still and lifts the first stage's gain about 3x with no
* cascode bias line.
XM1A   SA    INN   TAIL  TAIL  sg13_hv_pmos  w=50u  l=5u
XM1B   TRA   INN   SA    TAIL  sg13_hv_pmos  w=100u l=1u
XM2A   SB    INP   TAIL  TAIL  sg13_hv_pmos  w=50u  l=5u
XM2B   TRB   INP   SB    TAIL  sg13_hv_pmos  w=100u l=1u

*------------------------------------------------------------------------------
* Mirror load
*------------------------------------------------------------------------------
* Strong inversion (gm/Id 6.4) so that its mismatch and noise count a quarter
* of the pair's; 30 um of length as three 10 um devices in series, with a wide
* short device on top as self-cascode (output conductance 0.23 nS).
XM3T   TRA   TRA   LA2   AVSS  sg13_hv_nmos  w=16u  l=2u
XM3C   LA2   TRA   LA1   AVSS  sg13_hv_nmos  w=2u   l=10u
XM3B   LA1   TRA   LA0   AVSS  sg13_hv_nmos  w=2u   l=10u
XM3A   LA0   TRA   AVSS  AVSS  sg13_hv_nmos  w=2u   l=10u
XM4T   TRB   TRA   LB2   AVSS  sg13_hv_nmos  w=16u  l=2u
XM4C   LB2   TRA   LB1   AVSS  sg13_hv_nmos  w=2u   l=10u
XM4B   LB1   TRA   LB0   AVSS  sg13_hv_nmos  w=2u   l=10u
XM4A   LB0   TRA   AVSS  AVSS  sg13_hv_nmos  w=2u   l=10u

*------------------------------------------------------------------------------
* Second stage
*------------------------------------------------------------------------------
* Weak inversion at 2 uA: gm2 48 uA/V puts the output pole of 12 pF above
* 600 kHz; 3 um length keeps ro at 13 MOhm, well above the resistive load.
XM6    OUT   TRB   AVSS  AVSS  sg13_hv_nmos  w=80u  l=3u
* four copies of the bias diode, 2.0 uA
XM7    OUT   VBP   AVDD  AVDD  sg13_hv_pmos  w=10u  l=2.5u  m=4

*------------------------------------------------------------------------------
* Compensation
*------------------------------------------------------------------------------
* Cc 2.5 pF: GBW = gm1 / (2 pi Cc) = 5.6 uA/V / 15.7 pF = 360 kHz at tt.
* Rz 62 kOhm is 1/gm2 at the swing end, where stage two keeps only a third
* of its current; at rest it puts a left-half-plane zero near 1.5 MHz.
XCC    TRB   CZ                cap_cmim      w=41u  l=41u
XRZ    OUT   CZ    AVSS        rhigh         w=0.5u l=19u
.ends opamp
