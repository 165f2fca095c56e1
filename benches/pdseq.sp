KAKIA power-down shifter and sequencer, phase order and idle current
*------------------------------------------------------------------------------
* pdseq.sp  --  ls_pd and pd_seq through PD and DVDD events
*------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/ls_pd.sp
.include ../cells/pd_seq.sp

*------------------------------------------------------------------------------
* Event times
*------------------------------------------------------------------------------
* PD up at 20 us and down at 40 us; DVDD off in 1 us at 60 us, back at
* 80 us; DVDD off in 1 ms from 100 us, back 20 us later. Then two PD pulses
* that return while the sequence enters power-down, two power-downs with a
* low dip that returns while the sequence wakes, and one 300 ns pulse.
.param tslow  = 100u
.param tback  = {tslow + 1.02m}
.param tcut1  = {tback + 20u}
.param tcut2  = {tback + 40u}
.param tdip1  = {tback + 60u}
.param tdip2  = {tback + 120u}
.param tshort = {tback + 180u}
.param tend   = {tback + 200u}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* The two cells have an AVDD source of their own, so that VDD reads them
* alone; the loads and the bias hang from VDL.
VDD    AVDD    0       {vdd}
VDL    AVDDL   0       {vdd}
VDV    DVDD    0       PWL(0 {dvdd}  60u {dvdd}  61u 0  80u 0  81u {dvdd}
+                          {tslow} {dvdd}  {tslow+1m} 0  {tback} 0  {tback+1u} {dvdd})

*------------------------------------------------------------------------------
* PD pin
*------------------------------------------------------------------------------
* 20 ns edges. Each cut pulse and each dip turns 20 ns after its trigger:
* cut 1 once REQ passes half of AVDD, cut 2 once CON passes it falling,
* dip 1 once REQ falls through it and dip 2 once CON passes it rising. A
* trigger charges 1 pF at 1 uA, so its node holds once set. REQ takes about
* 25 ns to rise again through ls_pd's latch, as long as a whole wake-up,
* so the dips test a request that arrives during the wake-up.
VPD    PDA     0       PWL(0 0  20u 0  20.02u {dvdd}  40u {dvdd}  40.02u 0
+                          {tdip1} 0  {tdip1+20n} {dvdd}  {tdip1+40u} {dvdd}  {tdip1+40.02u} 0
+                          {tdip2} 0  {tdip2+20n} {dvdd}  {tdip2+40u} {dvdd}  {tdip2+40.02u} 0
+                          {tshort} 0  {tshort+20n} {dvdd}  {tshort+300n} {dvdd}  {tshort+320n} 0)
VCUT1  CUTA1   0       PWL(0 0  {tcut1} 0  {tcut1+20n} {dvdd}  {tcut1+10u} {dvdd}  {tcut1+10.02u} 0)
VCUT2  CUTA2   0       PWL(0 0  {tcut2} 0  {tcut2+20n} {dvdd}  {tcut2+10u} {dvdd}  {tcut2+10.02u} 0)
VDIP1  DIPA1   0       PWL(0 0  {tdip1+20u} 0  {tdip1+20.02u} {dvdd}  {tdip1+30u} {dvdd}  {tdip1+30.02u} 0)
VDIP2  DIPA2   0       PWL(0 0  {tdip2+20u} 0  {tdip2+20.02u} {dvdd}  {tdip2+30u} {dvdd}  {tdip2+30.02u} 0)
BTR1   0       TRG1    I = (time > {tcut1} && v(req) > {vdd/2}) ? 1u : 0
BTR2   0       TRG2    I = (time > {tcut2} && v(con) < {vdd/2}) ? 1u : 0
BTR3   0       TRG3    I = (time > {tdip1+20u} && v(req) < {vdd/2}) ? 1u : 0
BTR4   0       TRG4    I = (time > {tdip2+20u} && v(con) > {vdd/2}) ? 1u : 0
CTR1   TRG1    0       1p
CTR2   TRG2    0       1p
CTR3   TRG3    0       1p
CTR4   TRG4    0       1p
BPD    PDS     0       V = v(PDA) + v(CUTA1) * (1 - min(1, v(TRG1) / 20m))
+                          + v(CUTA2) * (1 - min(1, v(TRG2) / 20m))
+                          - v(DIPA1) * (1 - min(1, v(TRG3) / 20m))
+                          - v(DIPA2) * (1 - min(1, v(TRG4) / 20m))
* 1 kOhm source, pad and route
RPD    PDS     PD      1k
CPD    PD      0       50f

*------------------------------------------------------------------------------
* Devices under test
*------------------------------------------------------------------------------
XLS    DVDD    AVDD    0       VBP     PD      REQ     REQB    ls_pd
XSEQ   AVDD    0       REQ     BON     BONB    CON     CONB    CLP     CLPB   pd_seq

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
* routes to the three op-amps
CBON   BON     0       100f
CBONB  BONB    0       100f
CCON   CON     0       150f
CCONB  CONB    0       150f
CCLP   CLP     0       150f
CCLPB  CLPB    0       150f
CREQB  REQB    0       20f

* one input switch and its clamp, pair gate 0.5 pF
VBR    BR      0       {vdd/2}
XTN    BR      CON     GATE    0       sg13_hv_nmos  w=2u  l=0.45u
XTP    BR      CONB    GATE    AVDDL   sg13_hv_pmos  w=4u  l=0.45u
XCL    GATE    CLPB    AVDDL   AVDDL   sg13_hv_pmos  w=1u  l=2u
CGATE  GATE    0       0.5p

* IBIAS sink and the bias cell with its power-down switches
* About 2 pF of op-amp and DAC gates on VBP beside the bias cell's filter.
IREF   AVDDL   REFD    500n
XRD    REFD    REFD    0       0       sg13_hv_nmos  w=2u  l=4u
XRM    IBIAS   REFD    0       0       sg13_hv_nmos  w=2u  l=4u
XBIAS  AVDDL   0       IBIAS   VBP     BON     BONB    bias
CVBP   VBP     0       2p

*------------------------------------------------------------------------------
* Starting point
*------------------------------------------------------------------------------
* Awake at time 0 (PD low, DVDD up): the shifter's latch, every drive and
* the sequencer's gates and rail detectors at the levels that state sets,
* as in nodeset.inc. From zero the operating point took gmin stepping.
.nodeset v(req)=0            v(reqb)={vdd}
.nodeset v(xls.lat)=0        v(xls.latb)={vdd}        v(xls.inb)={dvdd}       v(xls.mid)=0
.nodeset v(bon)={vdd}        v(bonb)=0                v(con)={vdd}            v(conb)=0
.nodeset v(clp)=0            v(clpb)={vdd}
.nodeset v(xseq.reqb)={vdd}  v(xseq.reqi)=0
.nodeset v(xseq.conhs)=0     v(xseq.conht)={vdd}      v(xseq.connh)=0
.nodeset v(xseq.conls)=0     v(xseq.conlt)={vdd}      v(xseq.conl)=0
.nodeset v(xseq.clpbhs)=0    v(xseq.clpbht)={vdd}     v(xseq.clpbnh)=0
.nodeset v(xseq.bonls)=0     v(xseq.bonlt)={vdd}      v(xseq.bonl)=0
.nodeset v(xseq.bn1)={vdd}   v(xseq.bn2)={vdd}        v(xseq.bonx)={vdd}
.nodeset v(xseq.cn1)={vdd}   v(xseq.cp1)={vdd}        v(xseq.conx)={vdd}
.nodeset v(xseq.ln1)={vdd}   v(xseq.ln2)={vdd}        v(xseq.clpx)={vdd}

*------------------------------------------------------------------------------
* Transient
*------------------------------------------------------------------------------
* The default charge tolerance let one 19 ns step take a whole sequence on
* the slow DVDD ramp; 1e-16 C and trtol 1 resolve each phase.
.option chgtol=1e-16 trtol=1

.csparam avdd_level = {vdd}
.csparam t_slow  = {tslow}
.csparam t_back  = {tback}
.csparam t_cut1  = {tcut1}
.csparam t_cut2  = {tcut2}
.csparam t_dip1  = {tdip1}
.csparam t_dip2  = {tdip2}
.csparam t_short = {tshort}
.csparam t_end   = {tend}

.control
set num_threads=1
save v(req) v(bon) v(bonb) v(con) v(conb) v(clp) v(clpb) vdd#branch
tran 1n $&t_end 0 200n

let avdd = avdd_level
let n = length(time)

*------------------------------------------------------------------------------
* Drive states
*------------------------------------------------------------------------------
* A drive conducts once it is more than thr from its off rail (BON, CON and
* CLP low, their complements high), and is fully on within thr of the other
* rail; a pair is judged by the worse of its two nets. thr is 0.1 V under
* the smallest |Vth| of the hv devices in both cells and the loads, taken
* from PSP's vth in ngspice at tt, slow_cold and fast_hot (Vsb 0, |Vds|
* 0.1 V and AVDD): 0.418 V, pMOS 0.3u/0.45u at fast_hot.
let thr = 0.32

let a = v(bon)
let b = avdd - v(bonb)
let bon_off_dist = (a + b + abs(a - b)) / 2
let a = avdd - v(bon)
let b = v(bonb)
let bon_on_dist = (a + b + abs(a - b)) / 2
let a = v(con)
let b = avdd - v(conb)
let con_off_dist = (a + b + abs(a - b)) / 2
let a = avdd - v(con)
let b = v(conb)
let con_on_dist = (a + b + abs(a - b)) / 2
let a = v(clp)
let b = avdd - v(clpb)
let clp_off_dist = (a + b + abs(a - b)) / 2
let a = avdd - v(clp)
let b = v(clpb)
let clp_on_dist = (a + b + abs(a - b)) / 2

let bon_cond = bon_off_dist gt thr
let con_cond = con_off_dist gt thr
let clp_cond = clp_off_dist gt thr
let bon_off = 1 - bon_cond
let con_off = 1 - con_cond
let clp_off = 1 - clp_cond
let bon_full = bon_on_dist lt thr
let con_full = con_on_dist lt thr
let clp_full = clp_on_dist lt thr
let con_moving = con_cond * (1 - con_full)

*------------------------------------------------------------------------------
* Overlap
*------------------------------------------------------------------------------
* switch and clamp conducting together, or bias on with the switch off
let overlap = con_cond * clp_cond + bon_cond * con_off
let overlap_area = integ(overlap)
let overlap_ns = overlap_area[n-1] * 1e9

*------------------------------------------------------------------------------
* Order
*------------------------------------------------------------------------------
* Allowed states, in sequence order (BON CON CLP): on on off, BON moving,
* off on off, CON moving, off off off, CLP moving, off off on. Any other
* state is a phase out of order, counted once each time it is entered.
let allowed = clp_off * con_full + clp_off * con_moving * bon_off + con_off * bon_off
let bad = 1 - allowed
let bad_step = bad[1,n-1] - bad[0,n-2]
let errors = mean(bad_step gt 0.5) * (n - 1) + bad[0]

* position along the sequence, 0 awake to 6 powered down
let pos = 2 * bon_off + bon_cond * (1 - bon_full) + 2 * con_off + con_moving + 2 * clp_full + clp_cond * (1 - clp_full)

* Each settled state must be the one the pins ask for; a missing phase
* leaves the sequence short of it.
compose check_time  values 19.9u 39.9u 59.9u 79.9u 99.9u 0 0 0 0 0 0 0 0 0 0 0
compose check_state values 0     6     0     6     0     6 0 0 0 6 6 0 6 6 0 0
let check_time[5]  = t_back - 0.1u
let check_time[6]  = t_cut1 - 0.1u
let check_time[7]  = t_cut2 - 0.1u
let check_time[8]  = t_dip1 - 0.1u
let check_time[9]  = t_dip1 + 19.9u
let check_time[10] = t_dip1 + 39.9u
let check_time[11] = t_dip2 - 0.1u
let check_time[12] = t_dip2 + 19.9u
let check_time[13] = t_dip2 + 39.9u
let check_time[14] = t_short - 0.1u
let check_time[15] = t_end - 0.1u
let k = 0
while k < 16
  let t_check = check_time[k]
  let pos_now = -1
  meas tran pos_now find pos at=$&t_check > /dev/null
  if abs(pos_now - check_state[k]) > 0.5
    let errors = errors + 1
  end
  let k = k + 1
end

*------------------------------------------------------------------------------
* Phase gaps
*------------------------------------------------------------------------------
* Six whole sequences (PD pin, DVDD off in 1 us, DVDD off in 1 ms, and the
* wake-ups after them): from one phase's drive reaching thr of its new rail
* to the next phase's drive leaving thr of its old one. The first sample
* of each event is taken; a missing event counts as an error.
let never = 1
compose enter_from values 20u 60u 0
compose enter_to   values 40u 80u 0
compose leave_from values 40u 80u 0
compose leave_to   values 60u 100u 0
let enter_from[2] = t_slow
let enter_to[2]   = t_back
let leave_from[2] = t_back
let leave_to[2]   = t_cut1
let gap_min = never
let k = 0
while k < 3
  let in_window = (time ge enter_from[k]) * (time lt enter_to[k])
  let t_bon_off   = vecmin(time + never * (1 - in_window * bon_off))
  let t_con_leave = vecmin(time + never * (1 - in_window * (1 - con_full)))
  let t_con_off   = vecmin(time + never * (1 - in_window * con_off))
  let t_clp_leave = vecmin(time + never * (1 - in_window * clp_cond))
  let gap_a = t_con_leave - t_bon_off
  let gap_b = t_clp_leave - t_con_off
  if (t_clp_leave > enter_to[k]) | (gap_a < 0) | (gap_b < 0)
    let errors = errors + 1
  end
  if gap_a < gap_min
    let gap_min = gap_a
  end
  if gap_b < gap_min
    let gap_min = gap_b
  end

  let in_window = (time ge leave_from[k]) * (time lt leave_to[k])
  let t_clp_off   = vecmin(time + never * (1 - in_window * clp_off))
  let t_con_start = vecmin(time + never * (1 - in_window * con_cond))
  let t_con_full  = vecmin(time + never * (1 - in_window * con_full))
  let t_bon_start = vecmin(time + never * (1 - in_window * bon_cond))
  let gap_a = t_con_start - t_clp_off
  let gap_b = t_bon_start - t_con_full
  if (t_bon_start > leave_to[k]) | (gap_a < 0) | (gap_b < 0)
    let errors = errors + 1
  end
  if gap_a < gap_min
    let gap_min = gap_a
  end
  if gap_b < gap_min
    let gap_min = gap_b
  end
  let k = k + 1
end

*------------------------------------------------------------------------------
* Interrupted sequences
*------------------------------------------------------------------------------
* Sequences turned back part way: a cut pulse did if BON left its rail and
* CLP never came fully on, a dip if CLP left its rail and BON never came
* fully on.
let cut = 0
let in_window = (time ge t_cut1) * (time lt t_cut2)
if (vecmax(in_window * (1 - bon_full)) > 0.5) & (vecmax(in_window * clp_full) < 0.5)
  let cut = cut + 1
end
let in_window = (time ge t_cut2) * (time lt t_dip1)
if (vecmax(in_window * (1 - bon_full)) > 0.5) & (vecmax(in_window * clp_full) < 0.5)
  let cut = cut + 1
end
let in_window = (time ge t_dip1 + 20u) * (time lt t_dip1 + 40u)
if (vecmax(in_window * (1 - clp_full)) > 0.5) & (vecmax(in_window * bon_full) < 0.5)
  let cut = cut + 1
end
let in_window = (time ge t_dip2 + 20u) * (time lt t_dip2 + 40u)
if (vecmax(in_window * (1 - clp_full)) > 0.5) & (vecmax(in_window * bon_full) < 0.5)
  let cut = cut + 1
end

*------------------------------------------------------------------------------
* Idle current
*------------------------------------------------------------------------------
* AVDD current of the two cells over 4.9 us windows, worst of each state;
* power-down by the pin, by DVDD off in 1 us and in 1 ms
compose awake_from values 15u 55u 95u 0
compose pd_from    values 35u 75u 0 0
let awake_from[3] = t_cut1 - 5u
let pd_from[2]    = t_back - 5u
let pd_from[3]    = t_dip1 + 15u
let awake_worst = 0
let pd_worst = 0
let k = 0
while k < 4
  let t_from = awake_from[k]
  let t_to = t_from + 4.9u
  let i_avg = 1
  meas tran i_avg avg vdd#branch from=$&t_from to=$&t_to > /dev/null
  if abs(i_avg) > awake_worst
    let awake_worst = abs(i_avg)
  end
  let t_from = pd_from[k]
  let t_to = t_from + 4.9u
  let i_avg = 1
  meas tran i_avg avg vdd#branch from=$&t_from to=$&t_to > /dev/null
  if abs(i_avg) > pd_worst
    let pd_worst = abs(i_avg)
  end
  let k = k + 1
end

let order_errors = errors
let phase_gap_min_ns = gap_min * 1e9
let sequences_cut = cut
let awake_na = awake_worst * 1e9
let pd_na = pd_worst * 1e9
echo "overlap_ns = $&overlap_ns"
echo "phase_gap_min_ns = $&phase_gap_min_ns"
echo "order_errors = $&order_errors"
echo "sequences_cut = $&sequences_cut"
echo "awake_na = $&awake_na"
echo "pd_na = $&pd_na"
.endc

.end
