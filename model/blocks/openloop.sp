* openloop -- open-loop gain and gain-bandwidth product of the op-amp
*------------------------------------------------------------------------------
* openloop.sp  --  op-amp open loop at rest into A1's load
*------------------------------------------------------------------------------
* model/params.py puts the corner's header and the cells' netlist after the
* title line.

VDD    AVDD  0     {vdd}
IB     IB    0     500n
RB     IB    0     1g
XB     AVDD  0     IB    VBP   AVDD  0     bias

*------------------------------------------------------------------------------
* Op-amp, loop closed at DC only
*------------------------------------------------------------------------------
* The servo (1 GOhm, 1 mF) holds OUT at INP's level, so the AC source sees
* the open loop. The string (2 MOhm to A2OUT) and R2a (2 MOhm to A3's
* virtual ground) end at half supply, where A2 and A3 hold them at rest.
* awake: connected, unclamped, biased
XA     AVDD  0     VBP   INP   INN   OUT   TRA   TRB   AVDD  0     AVDD  0     opamp
VIN    INP   0     dc {vdd/2} ac 1
RF     OUT   INN   1g
CF     INN   0     1m
VFAR   FAR   0     {vdd/2}
XRS    OUT   FAR   0     rhigh  w=0.5u l=617u
XR2    OUT   FAR   0     rhigh  w=0.5u l=617u

*------------------------------------------------------------------------------
* Starting point
*------------------------------------------------------------------------------
* The levels of benches/levels.inc (model/params.py gives its full path), as
* in the benches' opamp_ol: from zero the operating point took gmin
* stepping. The control section sets the temperature from the header.
.param temperature = 27
.include levels.inc
.nodeset v(xa.tail)={vdd/2 + vsg_pair}  v(out)={vdd/2}  v(inn)={vdd/2}
.nodeset v(tra)={vload_a}  v(trb)={vload_b}  v(vbp)={vdd - vsg_bias}

.control
set num_threads=1
alterparam temperature=$temp
reset
save v(out) v(inp) v(inn)
ac dec 10 0.01 10k
let gain = mag(v(out)/(v(inp) - v(inn)))
meas ac a0 find gain at=0.1
meas ac a1k find gain at=1k

* GBW is read at 1 kHz, far above the dominant pole and below the zero of
* Rz and Cc (210 kHz). Past that zero the unloaded gain flattens, so its
* unity-gain crossing lies near 1.5 MHz and is no GBW.
let a0_db = db(a0)
let gbw_hz = a1k*1k
echo "a0_db = $&a0_db"
echo "gbw_hz = $&gbw_hz"
.endc
.end
