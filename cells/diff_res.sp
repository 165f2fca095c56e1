*------------------------------------------------------------------------------
* diff_res.sp  --  difference-amplifier resistors R2, R3 with Cf3
*------------------------------------------------------------------------------
.subckt diff_res A1OUT A2OUT INN3 INP3 OUT VREF AVSS

*------------------------------------------------------------------------------
* Resistors
*------------------------------------------------------------------------------
* Each 2 MOhm as eight equal 250 kOhm units (1 um x 169 um, 169 um2, 0.4%
* unit mismatch, so 0.14% per resistor and 0.3% sigma of the bridge ratio).
* 2 MOhm halves what A1 and A2 must source at the swing end, bcs and 85 C.
XR2A1  A1OUT R2A1  AVSS  rhigh  w=1u  l=169u
XR2A2  R2A1  R2A2  AVSS  rhigh  w=1u  l=169u
XR2A3  R2A2  R2A3  AVSS  rhigh  w=1u  l=169u
XR2A4  R2A3  R2A4  AVSS  rhigh  w=1u  l=169u
XR2A5  R2A4  R2A5  AVSS  rhigh  w=1u  l=169u
XR2A6  R2A5  R2A6  AVSS  rhigh  w=1u  l=169u
XR2A7  R2A6  R2A7  AVSS  rhigh  w=1u  l=169u
XR2A8  R2A7  INN3  AVSS  rhigh  w=1u  l=169u

XR3A1  INN3  R3A1  AVSS  rhigh  w=1u  l=169u
XR3A2  R3A1  R3A2  AVSS  rhigh  w=1u  l=169u
XR3A3  R3A2  R3A3  AVSS  rhigh  w=1u  l=169u
XR3A4  R3A3  R3A4  AVSS  rhigh  w=1u  l=169u
XR3A5  R3A4  R3A5  AVSS  rhigh  w=1u  l=169u
XR3A6  R3A5  R3A6  AVSS  rhigh  w=1u  l=169u
XR3A7  R3A6  R3A7  AVSS  rhigh  w=1u  l=169u
XR3A8  R3A7  OUT   AVSS  rhigh  w=1u  l=169u

XR2B1  A2OUT R2B1  AVSS  rhigh  w=1u  l=169u
XR2B2  R2B1  R2B2  AVSS  rhigh  w=1u  l=169u
XR2B3  R2B2  R2B3  AVSS  rhigh  w=1u  l=169u
XR2B4  R2B3  R2B4  AVSS  rhigh  w=1u  l=169u
XR2B5  R2B4  R2B5  AVSS  rhigh  w=1u  l=169u
XR2B6  R2B5  R2B6  AVSS  rhigh  w=1u  l=169u
XR2B7  R2B6  R2B7  AVSS  rhigh  w=1u  l=169u
XR2B8  R2B7  INP3  AVSS  rhigh  w=1u  l=169u

XR3B1  INP3  R3B1  AVSS  rhigh  w=1u  l=169u
XR3B2  R3B1  R3B2  AVSS  rhigh  w=1u  l=169u
XR3B3  R3B2  R3B3  AVSS  rhigh  w=1u  l=169u
XR3B4  R3B3  R3B4  AVSS  rhigh  w=1u  l=169u
XR3B5  R3B4  R3B5  AVSS  rhigh  w=1u  l=169u
XR3B6  R3B5  R3B6  AVSS  rhigh  w=1u  l=169u
XR3B7  R3B6  R3B7  AVSS  rhigh  w=1u  l=169u
XR3B8  R3B7  VREF  AVSS  rhigh  w=1u  l=169u

*------------------------------------------------------------------------------
* Feedback capacitors
*------------------------------------------------------------------------------
* 0.5 pF across R3a cancels the pole of R2||R3 (1 MOhm) with A3's input
* capacitance; its twin across R3b keeps the two sides' common-mode
* response equal at high frequency.
XCF3A  OUT   INN3              cap_cmim  w=18u  l=18u
XCF3B  VREF  INP3              cap_cmim  w=18u  l=18u
.ends diff_res
