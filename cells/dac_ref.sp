*------------------------------------------------------------------------------
* dac_ref.sp  --  trim DAC reference tracking the input pair's gm
*------------------------------------------------------------------------------
.subckt dac_ref AVDD AVSS VBP NR BONB

*------------------------------------------------------------------------------
* Gate voltage step
*------------------------------------------------------------------------------
* A quarter copy of the bias diode (same length, so the ratio holds over
* temperature; 4u/18u drifted 9 % against the 2.5 um diode from -40 to
* 85 C) makes 125 nA, and 150 kOhm of rppd turns it into 19 mV across the
* replica's gates. rppd's TC1 of +170 ppm/K, present in the kit's model,
* is all the step keeps of temperature: rhigh's -2300 ppm/K would not do.
XMR    GB     VBP    AVDD   AVDD   sg13_hv_pmos  w=2.5u  l=2.5u
XRR    GB     GA     AVSS          rppd          w=0.5u  l=300u
* two diodes put GA near 1.3 V, so that the replica works at about the
* pair's Vsd at mid common mode (1.3 V)
XRC2   GA     GA     GC     AVSS   sg13_hv_nmos  w=10u   l=10u
XRC1   GC     GC     AVSS   AVSS   sg13_hv_nmos  w=10u   l=10u

*------------------------------------------------------------------------------
* Replica of the input pair
*------------------------------------------------------------------------------
* The op-amp's pair at a quarter of its width and current: same devices,
* lengths, current density and well on the tail. Its differential current,
* gm_rep times the gate step, is the DACs' reference, so the step at the
* pair's input is (gm_rep / gm1) times a fixed voltage: flat in
* temperature to rppd's TC and the tanh of 19 mV over 2 n Ut (under 1 %).
XRT    RT     VBP    AVDD   AVDD   sg13_hv_pmos  w=2.5u  l=2.5u
XRA1   SA     GA     RT     RT     sg13_hv_pmos  w=12.5u l=5u
XRA2   NR     GA     SA     RT     sg13_hv_pmos  w=25u   l=2u
XRB1   SB     GB     RT     RT     sg13_hv_pmos  w=12.5u l=5u
XRB2   DB     GB     SB     RT     sg13_hv_pmos  w=25u   l=2u

*------------------------------------------------------------------------------
* Difference
*------------------------------------------------------------------------------
* XNA takes B's current out of A's, and the 28 nA left flows into the
* reference diode, which each DAC's XMN2 copies. The same long device
* throughout: a mirror error of e moves the step by about 1.7 e, since B's
* current is 1.7 times the difference. XMN1 is drawn as the DACs' XMN2,
* in four 1 um fingers.
XNB    DB     DB     AVSS   AVSS   sg13_hv_nmos  w=4u    l=60u
XNA    NR     DB     AVSS   AVSS   sg13_hv_nmos  w=4u    l=60u
XMN1   NR     NR     AVSS   AVSS   sg13_hv_nmos  w=4u    l=60u   ng=4

*------------------------------------------------------------------------------
* Power-down ties
*------------------------------------------------------------------------------
* With VBP at AVDD both copies are off. The tail, the gate step, DB and NR
* go to AVSS, so that the replica sits at Vsg = 0 and no node is left to
* leakage (such nodes cost Newton at slow_cold before).
XTT    RT     BONB   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XTG    GB     BONB   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XTD    DB     BONB   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
XTN    NR     BONB   AVSS   AVSS   sg13_hv_nmos  w=0.5u  l=0.45u
.ends dac_ref
