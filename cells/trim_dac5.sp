*------------------------------------------------------------------------------
* trim_dac5.sp  --  5-bit offset trim DAC of A3
*------------------------------------------------------------------------------
.subckt trim_dac5 AVDD AVSS VBP TRA TRB
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 NR VBD

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------
* 28 nA from VBP (W/L 0.22 against the diode's 4), turned round by an nMOS
* mirror into the units' own diode. Its mismatch scales every step alike.
* The mirror is long to keep the step near its nominal value: XMN1/XMN2 at
* 4u/60u sit in moderate inversion and XMR at 4u/18u has four times the
* area it had at 2u/9u. The same mirror in A1's DAC cut the sample-to-
* sample sigma of A1's step at tt from 4.4 % to 2.3 %.
XMR    NR     VBP    AVDD   AVDD   sg13_hv_pmos  w=4u   l=18u
XMN1   NR     NR     AVSS   AVSS   sg13_hv_nmos  w=4u   l=60u
XMN2   VBD    NR     AVSS   AVSS   sg13_hv_nmos  w=4u   l=60u
* 32 unit copies as diode, so Iu = 28 nA / 32 = 0.88 nA
XMD    VBD    VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=32

*------------------------------------------------------------------------------
* Unit sources
*------------------------------------------------------------------------------
* Deep weak inversion at 0.88 nA (W/L 2): sigma(I)/I = sigma(Vth) / (n Ut)
* = 4.5 mV*um / sqrt(200 um2) / 38 mV = 0.84 % a unit, with a single device
* where a moderate-inversion unit would need a 170 um series stack. Bit k
* is one device of m = 2^k: one mismatch draw of the bit's own sigma.
XU4    D4     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=16
XU3    D3     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=8
XU2    D2     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=4
XU1    D1     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=2
XU0    D0     VBD    AVDD   AVDD   sg13_hv_pmos  w=20u  l=10u  m=1

*------------------------------------------------------------------------------
* Steering switches
*------------------------------------------------------------------------------
* T[k] high sends bit k to TRB, low to TRA. Minimum switches carry at most
* 14 nA between 0.5 and 1.2 V; an off switch sees Vgs below -0.5 V.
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
.ends trim_dac5
