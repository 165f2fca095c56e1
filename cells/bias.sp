*------------------------------------------------------------------------------
* bias.sp  --  pMOS diode turning IBIAS into VBP
*------------------------------------------------------------------------------
.subckt bias AVDD AVSS IBIAS VBP

* reference diode
* W/L 4 puts 500 nA in moderate inversion (IC about 2), so that a mirror
* of 40 um2 matches to 1% and still saturates at 0.2 V
XMD   IBIAS IBIAS AVDD  AVDD  sg13_hv_pmos  w=10u  l=2.5u

* VBP filter
* The line fans out to three op-amps and two DACs; 100 kOhm and 1 pF keep
* switching kicks from the DACs and the sampler off the diode.
XRF   IBIAS VBP   AVSS        rhigh         w=0.5u l=34u
XCF   AVDD  VBP               cap_cmim      w=26u  l=26u
.ends bias
