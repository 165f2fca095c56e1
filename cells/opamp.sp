*------------------------------------------------------------------------------
* opamp.sp  --  two-stage Miller op-amp, self-cascoded first stage
*------------------------------------------------------------------------------
.subckt opamp AVDD AVSS VBP INP INN OUT TRA TRB CON CONB CLPB BONB

*------------------------------------------------------------------------------
* Tail
*------------------------------------------------------------------------------
* 1:1 copy of the bias diode, 0.5 uA; Vsd stays above 0.3 V at common mode 1.8 V
XMT    TAIL  VBP   AVDD  AVDD  sg13_hv_pmos  w=10u  l=2.5u

*------------------------------------------------------------------------------
* Input switches
*------------------------------------------------------------------------------
* Transmission gates in series with both pair gates, open in power-down.
* They carry no DC current. 2 um nMOS beside 4 um pMOS keep Ron under 5 kOhm
* over the 0.8 to 1.8 V common mode: 9 nV/rtHz each, and a pole with the
* pair's gate far above 10 MHz.
XSNP   INP   CON   GP    AVSS  sg13_hv_nmos  w=2u   l=0.45u
XSPP   INP   CONB  GP    AVDD  sg13_hv_pmos  w=4u   l=0.45u
XSNN   INN   CON   GN    AVSS  sg13_hv_nmos  w=2u   l=0.45u
XSPN   INN   CONB  GN    AVDD  sg13_hv_pmos  w=4u   l=0.45u

*------------------------------------------------------------------------------
* Clamps
*------------------------------------------------------------------------------
* In power-down both gates, the tail and with it the pair's n-well go to
* AVDD, so every pair device sits at Vsg = Vsb = 0 and ages alike. Equal
* clamps on GP and GN leak alike; 2 um length keeps that leakage at the
* 0.5 MOhm tap node far under a microvolt.
XKP    GP    CLPB  AVDD  AVDD  sg13_hv_pmos  w=1u   l=2u
XKN    GN    CLPB  AVDD  AVDD  sg13_hv_pmos  w=1u   l=2u
XKT    TAIL  CLPB  AVDD  AVDD  sg13_hv_pmos  w=1u   l=2u
* The pair's inner nodes too: through the pair alone, at Vsg = 0, they
* would take seconds to leave their 2.2 V.
XKSA   SA    CLPB  AVDD  AVDD  sg13_hv_pmos  w=1u   l=2u
XKSB   SB    CLPB  AVDD  AVDD  sg13_hv_pmos  w=1u   l=2u

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* Self-cascoded pMOS in weak inversion, gm1 5.6 uA/V. The long source-side
* device sets gm and matching (250 um2, 0.28 mV); the wide drain-side device
* holds its drain still and lifts the first stage's gain with no cascode
* bias line. The wells sit on the tail: on AVDD the pair needed 0.93 V of Vsg
* and the tail lost saturation at common mode 1.8 V, AVDD 3.0 V.
XM1A   SA    GN    TAIL  TAIL  sg13_hv_pmos  w=50u  l=5u
XM1B   TRA   GN    SA    TAIL  sg13_hv_pmos  w=100u l=2u
XM2A   SB    GP    TAIL  TAIL  sg13_hv_pmos  w=50u  l=5u
XM2B   TRB   GP    SB    TAIL  sg13_hv_pmos  w=100u l=2u

*------------------------------------------------------------------------------
* Mirror load
*------------------------------------------------------------------------------
* Strong inversion (gm/Id about 7) so that its mismatch and noise count a
* third of the pair's: 30 um of length as three 10 um devices in series, with
* a wide device on top as self-cascode. 4 um width keeps the load saturated
* when TRB sits at only 0.39 V (fast_hot, stage two at the swing end).
XM3T   TRA   TRA   LA2   AVSS  sg13_hv_nmos  w=32u  l=4u
XM3C   LA2   TRA   LA1   AVSS  sg13_hv_nmos  w=4u   l=10u
XM3B   LA1   TRA   LA0   AVSS  sg13_hv_nmos  w=4u   l=10u
XM3A   LA0   TRA   AVSS  AVSS  sg13_hv_nmos  w=4u   l=10u
XM4T   TRB   TRA   LB2   AVSS  sg13_hv_nmos  w=32u  l=4u
XM4C   LB2   TRA   LB1   AVSS  sg13_hv_nmos  w=4u   l=10u
XM4B   LB1   TRA   LB0   AVSS  sg13_hv_nmos  w=4u   l=10u
XM4A   LB0   TRA   AVSS  AVSS  sg13_hv_nmos  w=4u   l=10u

* Both load nodes tied low with the bias off: TRB is stage two's gate, and
* TRA gets the same switch so that their leakage stays equal. 2 um length
* holds the leakage at 85 C to a few pA against the DAC's 0.44 nA unit.
XRA    TRA   BONB  AVSS  AVSS  sg13_hv_nmos  w=0.3u l=2u
XRB    TRB   BONB  AVSS  AVSS  sg13_hv_nmos  w=0.3u l=2u

*------------------------------------------------------------------------------
* Second stage
*------------------------------------------------------------------------------
* Weak inversion at 2.5 uA: gm2 60 uA/V puts the output pole of 12 pF near
* 800 kHz, keeping pace with GBW; 3 um length keeps ro near 10 MOhm, well
* above the resistive load. At the swing end, fast_hot, A1 sources about
* 1.2 uA into the string and R2 and stage two keeps 1.3 uA, for 102 dB.
XM6    OUT   TRB   AVSS  AVSS  sg13_hv_nmos  w=80u  l=3u
* five copies of the bias diode, 2.5 uA
XM7    OUT   VBP   AVDD  AVDD  sg13_hv_pmos  w=10u  l=2.5u  m=5

*------------------------------------------------------------------------------
* Compensation
*------------------------------------------------------------------------------
* Cc 2.0 pF: GBW = gm1 / (2 pi Cc) = 5.6 uA/V / 12.6 pF = 450 kHz at tt, so
* the gain-10 bandwidth stays above 20 kHz hot with wcs passives, where
* gm1 falls as 1/T and Cc rises; 2.5 pF gave 18.9 kHz there.
* Rz 480 kOhm of rppd keeps the zero in the left half plane near 175 kHz,
* where it lifts A3's margin into 12 pF; 1/gm2 is at most 35 kOhm, at the
* swing end with half the stage-two current. rppd spreads 1.2 times over
* the corners against rhigh's 2.2 times: an rhigh Rz of 400 kOhm left A3
* 56.5 degrees at fast_hot (260 kOhm there), and one large enough for
* fast_hot let gm1 Rz pass unity at wcs and -40 C (A3 34 degrees).
* 400 kOhm of rppd left A3 55.9 degrees at fast_hot once the input
* switches were in; 480 kOhm gives 59.3 there and 87.6 at slow_cold.
XCC    TRB   CZ                cap_cmim      w=36.7u l=36.7u
XRZ    OUT   CZ    AVSS        rppd          w=0.5u l=943u
.ends opamp
