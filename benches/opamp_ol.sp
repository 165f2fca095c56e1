* opamp_ol -- open-loop gain of A1 into its string and R2 load
*------------------------------------------------------------------------------
* opamp_ol.sp  --  open-loop gain at rest and at both swing ends
*------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/opamp.sp

.param vcm  = {vdd/2}
.param rone = 2e6

VDD    avdd  0     {vdd}

*------------------------------------------------------------------------------
* One op-amp per output level
*------------------------------------------------------------------------------
* A DC servo (1 GOhm, 1 mF) closes the loop at DC only, so the output sits at
* the level of INP while the AC source sees the open loop. The far ends of the
* string (2 MOhm to A2OUT) and of R2a (2 MOhm to A3's virtual ground) are held
* where A2 and A3 put them for OUT = VREF -+ 1 V at gain 10.
.subckt olcell avdd params: vin=1.65 va2=1.65 vr2=1.65
IB     ib    0     500n
RB     ib    0     100meg
XB     avdd  0     ib    vbp   avdd  0     bias
* awake: connected, unclamped, biased
XA     avdd  0     vbp   inp   inn   out   tra   trb  avdd  0     avdd  0     opamp
VIN    inp   0     dc {vin} ac 1
RF     out   inn   1g
CF     inn   0     1m
VA2    a2    0     {va2}
VR2    r2    0     {vr2}
XRS    out   a2    0     rhigh  w=0.5u l=617u
XR2    out   r2    0     rhigh  w=0.5u l=617u
.ends olcell

XREST  avdd  olcell  vin={vcm}      va2={vcm}      vr2={vcm}
XSRC   avdd  olcell  vin={vcm+0.5}  va2={vcm-0.5}  vr2={vcm-0.25}
XSNK   avdd  olcell  vin={vcm-0.5}  va2={vcm+0.5}  vr2={vcm+0.25}

*------------------------------------------------------------------------------
* Starting point
*------------------------------------------------------------------------------
* Tails, both load nodes and the bias at the levels of levels.inc, each
* output and inverting input at its input's level; from zero, and with the
* load nodes' first half alone, the operating point took gmin stepping. The
* control section sets the temperature from the header.
.param temperature = 27
.include levels.inc
.nodeset v(xrest.xa.tail)={vcm + vsg_pair}        v(xrest.out)={vcm}
.nodeset v(xsrc.xa.tail)={vcm + 0.5 + vsg_pair}   v(xsrc.out)={vcm + 0.5}
.nodeset v(xsnk.xa.tail)={vcm - 0.5 + vsg_pair}   v(xsnk.out)={vcm - 0.5}
.nodeset v(xrest.tra)={vload_a}  v(xsrc.tra)={vload_a}  v(xsnk.tra)={vload_a}
.nodeset v(xrest.trb)={vload_b}  v(xsrc.trb)={vload_b}  v(xsnk.trb)={vload_b}
.nodeset v(xrest.inn)={vcm}  v(xsrc.inn)={vcm + 0.5}  v(xsnk.inn)={vcm - 0.5}
.nodeset v(xrest.vbp)={vdd - vsg_bias}  v(xsrc.vbp)={vdd - vsg_bias}  v(xsnk.vbp)={vdd - vsg_bias}

.control
set num_threads=1
alterparam temperature=$temp
reset
save xrest.out xrest.inn xrest.inp xsrc.out xsrc.inn xsrc.inp xsnk.out xsnk.inn xsnk.inp
ac dec 10 0.01 100meg
let arest = db(v(xrest.out)/(v(xrest.inp)-v(xrest.inn)))
let asrc  = db(v(xsrc.out)/(v(xsrc.inp)-v(xsrc.inn)))
let asnk  = db(v(xsnk.out)/(v(xsnk.inp)-v(xsnk.inn)))
meas ac a0_rest_db find arest at=0.1
meas ac a0_source_db find asrc at=0.1
meas ac a0_sink_db find asnk at=0.1
meas ac ugf when arest=0 fall=1
let ugf_khz = ugf/1000
echo "ugf_khz = $&ugf_khz"
let a0_worst = min(a0_source_db, a0_sink_db)
echo "a0_worst_db = $&a0_worst"
.endc
.end
