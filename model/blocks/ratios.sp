* ratios -- gain string and difference resistors driven by sources
*------------------------------------------------------------------------------
* ratios.sp  --  first-stage gains and R3/R2 from the resistors
*------------------------------------------------------------------------------
* model/params.py puts the corner's header and the cells' netlist after the
* title line.

VDD    AVDD  0     {vdd}
VCM    CM    0     {vdd/2}

*------------------------------------------------------------------------------
* Gain string
*------------------------------------------------------------------------------
* 0.2 V across the string; the Kelvin taps carry no current, so FB2 - FB1
* is 0.2 V over the first-stage gain. VSEL 0 to 3 closes gain 2, 4, 7, 10.
VA1    A1OUT CM    -0.1
VA2    A2OUT CM    0.1
VSEL   SEL   0     0
BG2    G2    0     V = abs(v(SEL) - 0) < 0.5 ? v(AVDD) : 0
BG4    G4    0     V = abs(v(SEL) - 1) < 0.5 ? v(AVDD) : 0
BG7    G7    0     V = abs(v(SEL) - 2) < 0.5 ? v(AVDD) : 0
BG10   G10   0     V = abs(v(SEL) - 3) < 0.5 ? v(AVDD) : 0
BG2B   G2B   0     V = v(AVDD) - v(G2)
BG4B   G4B   0     V = v(AVDD) - v(G4)
BG7B   G7B   0     V = v(AVDD) - v(G7)
BG10B  G10B  0     V = v(AVDD) - v(G10)
XSTR   A1OUT A2OUT FB1   FB2   G2    G4    G7    G10   G2B   G4B   G7B   G10B
+      AVDD  0     gain_string

*------------------------------------------------------------------------------
* Difference resistors
*------------------------------------------------------------------------------
* Each side is a divider between its two ends, 0.2 V apart.
VR1    R1    CM    0.1
VRO    RO    CM    -0.1
VR2    R2    CM    0.1
VRF    RF    CM    -0.1
XDIF   R1    R2    INN3  INP3  RO    RF    0     diff_res

.control
set num_threads=1
* tighter than the header's 1e-4, for differences of a few uV
option reltol=1e-6 vntol=1e-9
save v(a1out) v(a2out) v(fb1) v(fb2) v(r1) v(ro) v(r2) v(rf) v(inn3) v(inp3)
dc vsel 0 3 1
let points = length(v(fb1))
echo "points = $&points"
if points = 4
  let stage = (v(a2out) - v(a1out))/(v(fb2) - v(fb1))
  foreach point 0 1 2 3
    let value = stage[$point]
    echo "string_gain_$point = $&value"
  end
  let value = (v(inn3)[0] - v(ro)[0])/(v(r1)[0] - v(inn3)[0])
  echo "r3r2_a = $&value"
  let value = (v(inp3)[0] - v(rf)[0])/(v(r2)[0] - v(inp3)[0])
  echo "r3r2_b = $&value"
else
  echo "error: the sweep stopped after $&points of 4 settings"
end
.endc
.end
