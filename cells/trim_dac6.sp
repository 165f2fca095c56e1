*------------------------------------------------------------------------------
* trim_dac6.sp  --  6-bit offset trim DAC of A1
*------------------------------------------------------------------------------
.subckt trim_dac6 AVDD AVSS TRA TRB
+ T5 T4 T3 T2 T1 T0 TB5 TB4 TB3 TB2 TB1 TB0 NR VBD VBC

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------
* dac_ref's 28 nA, copied from its diode NR, into the units' own diode. The
* reference tracks the input pair's gm, so the step at the op-amp's input
* holds over temperature. The mirror is long to keep the step near its
* nominal value: 4u/60u sits in moderate inversion. Four 1 um fingers, as
* dac_ref's diode has, so that the wake-up assist's 1 um share is exactly
* a quarter.
XMN2   VBC    NR     AVSS   AVSS   sg13_hv_nmos  w=4u   l=60u  ng=4
* 64 unit copies as diode, so Iu = 28 nA / 64 = 0.44 nA
XMD    VBD    VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=64
* The cascodes' diode, one copy a unit: it sets VBC a cascode Vsg below
* VBD, so that every unit works at the diode's own Vsd.
XMC    VBC    VBC    VBD    AVDD   sg13_hv_pmos  w=0.5u l=1u   m=64

*------------------------------------------------------------------------------
* Unit sources
*------------------------------------------------------------------------------
* Deep weak inversion at 0.44 nA (W/L 2): sigma(I)/I = sigma(Vth) / (n Ut)
* = 4.5 mV*um / sqrt(200 um2) / 38 mV = 0.84 % a unit, with a single device
* where a moderate-inversion unit would need a 170 um series stack. Bit k
* is one device of m = 2^k: one mismatch draw of the bit's own sigma.
* Each bit's cascode holds its units' drains near VBD: with the drains on
* the load nodes (0.7 V) each unit leaked 50 pA at ff and 85 C (GIDL over
* its 20 um of drain), which lifted the step 9 %. The cascode's drain is
* 0.5 um wide a unit.
XU5    U5     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=32
XC5    D5     VBC    U5     AVDD   sg13_hv_pmos  w=0.5u l=1u   m=32
XU4    U4     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=16
XC4    D4     VBC    U4     AVDD   sg13_hv_pmos  w=0.5u l=1u   m=16
XU3    U3     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=8
XC3    D3     VBC    U3     AVDD   sg13_hv_pmos  w=0.5u l=1u   m=8
XU2    U2     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=4
XC2    D2     VBC    U2     AVDD   sg13_hv_pmos  w=0.5u l=1u   m=4
XU1    U1     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=2
XC1    D1     VBC    U1     AVDD   sg13_hv_pmos  w=0.5u l=1u   m=2
XU0    U0     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=1
XC0    D0     VBC    U0     AVDD   sg13_hv_pmos  w=0.5u l=1u   m=1

*------------------------------------------------------------------------------
* Steering switches
*------------------------------------------------------------------------------
* T[k] high sends bit k to TRB, low to TRA. Minimum switches carry at most
* 14 nA between 0.5 and 1.2 V; an off switch sees Vgs below -0.5 V.
XNB5   TRB    T5     D5     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNA5   TRA    TB5    D5     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNB4   TRB    T4     D4     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNA4   TRA    TB4    D4     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNB3   TRB    T3     D3     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNA3   TRA    TB3    D3     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNB2   TRB    T2     D2     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNA2   TRA    TB2    D2     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNB1   TRB    T1     D1     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNA1   TRA    TB1    D1     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNB0   TRB    T0     D0     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
XNA0   TRA    TB0    D0     AVSS   sg13_hv_nmos  w=0.3u l=0.45u
.ends trim_dac6
