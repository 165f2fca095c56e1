*------------------------------------------------------------------------------
* bias.sp  --  pMOS diode turning IBIAS into VBP
*------------------------------------------------------------------------------
.subckt bias AVDD AVSS IBIAS VBP BON BONB

* reference diode
* W/L 4 puts 500 nA in moderate inversion (IC about 2), so that a mirror
* of 40 um2 matches to 1% and still saturates at 0.2 V
XMD   ND    ND    AVDD  AVDD  sg13_hv_pmos  w=10u  l=2.5u

* IBIAS switches
* In power-down the diode is cut from the pin and the pin is tied to AVSS,
* so that the microcontroller's 500 nA comes from AVSS and the pin never
* floats. The series pMOS carries the 500 nA with the pin at least 2 V
* below AVDD at every corner, where 4 um / 0.45 um drops under 10 mV. Its
* nMOS twin conducts as the switch closes: the pin, at AVSS until then,
* pulls the diode node low by charge sharing, and a pMOS alone would open
* again there.
XSW   IBIAS BONB  ND    AVDD  sg13_hv_pmos  w=4u   l=0.45u
XSWN  IBIAS BON   ND    AVSS  sg13_hv_nmos  w=1u   l=0.45u
XPG   IBIAS BONB  AVSS  AVSS  sg13_hv_nmos  w=1u   l=0.45u

* VBP filter
* The line fans out to three op-amps and two DACs; 100 kOhm and 1 pF keep
* switching kicks from the DACs and the sampler off the diode.
XRF   ND    VBP   AVSS        rhigh         w=0.5u l=34u
XCF   AVDD  VBP               cap_cmim      w=26u  l=26u

* power-down ties
* Both ends of the filter go to AVDD, which turns off every tail, stage-two
* load and DAC reference at Vsg = 0.
XUD   ND    BON   AVDD  AVDD  sg13_hv_pmos  w=1u   l=0.45u
XUV   VBP   BON   AVDD  AVDD  sg13_hv_pmos  w=2u   l=0.45u
.ends bias
