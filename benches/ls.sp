KAKIA ls_up states, delay and idle current
*------------------------------------------------------------------------------
* ls.sp  --  ls_up toggle test, delay and idle current
*------------------------------------------------------------------------------
.include ../cells/ls_up.sp

*------------------------------------------------------------------------------
* Supplies and drive
*------------------------------------------------------------------------------
VDD    AVDD    0       {vdd}
VDV    DVDD    0       {dvdd}

* Two full toggles with 20 ns edges, 10 us phases
VIN    INS     0       PWL(0 0  5u 0  5.02u {dvdd}  15u {dvdd}  15.02u 0
+                          25u 0  25.02u {dvdd}  35u {dvdd}  35.02u 0  45u 0)
RIN    INS     IN      1k

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
XLS    DVDD    AVDD    0       IN    OUT   OUTB   ls_up

* gate and wire loads
CO     OUT     0       20f
COB    OUTB    0       20f

*------------------------------------------------------------------------------
* Transient
*------------------------------------------------------------------------------
.csparam avdd_level = {vdd}
.csparam dvdd_level = {dvdd}

.control
set num_threads=1
save v(in) v(out) v(outb) vdd#branch
tran 2n 45u 0 20n

let avdd = avdd_level
let errors = 0

* Measures write to /dev/null, so that the log holds only the figures.

* states at the end of each phase
compose phase_end values 4.9u 14.9u 24.9u 34.9u 44.9u
compose phase_in  values 0    1     0     1     0
let k = 0
while k < 5
  let t_end = phase_end[k]
  let out_end = -1
  let outb_end = -1
  meas tran out_end  find v(out)  at=$&t_end > /dev/null
  meas tran outb_end find v(outb) at=$&t_end > /dev/null
  if (out_end < -0.5) | (outb_end < -0.5)
    let errors = errors + 1
  else
    if phase_in[k] = 1
      if (out_end < 0.9 * avdd) | (outb_end > 0.1 * avdd)
        let errors = errors + 1
      end
    else
      if (out_end > 0.1 * avdd) | (outb_end < 0.9 * avdd)
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end

* delays from IN at DVDD/2 to each output at AVDD/2
* A measure that fails keeps its old value, so each starts at -1 and a
* missing edge counts as an error.
let delay_worst = 0
let half_in = dvdd_level / 2
let half_out = avdd / 2
compose edge_time values 4.9u 14.9u 24.9u 34.9u
let k = 0
while k < 4
  let t_edge = edge_time[k]
  let d_out = -1
  let d_outb = -1
  if (k = 0) | (k = 2)
    meas tran d_out  trig v(in) val=$&half_in td=$&t_edge rise=1 targ v(out)  val=$&half_out td=$&t_edge rise=1 > /dev/null
    meas tran d_outb trig v(in) val=$&half_in td=$&t_edge rise=1 targ v(outb) val=$&half_out td=$&t_edge fall=1 > /dev/null
  else
    meas tran d_out  trig v(in) val=$&half_in td=$&t_edge fall=1 targ v(out)  val=$&half_out td=$&t_edge fall=1 > /dev/null
    meas tran d_outb trig v(in) val=$&half_in td=$&t_edge fall=1 targ v(outb) val=$&half_out td=$&t_edge rise=1 > /dev/null
  end
  if (d_out < 0) | (d_outb < 0)
    let errors = errors + 1
  else
    if d_out > delay_worst
      let delay_worst = d_out
    end
    if d_outb > delay_worst
      let delay_worst = d_outb
    end
  end
  let k = k + 1
end

* idle AVDD current in both states
let i_high = 1
let i_low = 1
meas tran i_high avg vdd#branch from=30u to=34.9u > /dev/null
meas tran i_low  avg vdd#branch from=40u to=44.9u > /dev/null
let static_worst = abs(i_high)
if abs(i_low) > static_worst
  let static_worst = abs(i_low)
end

let ls_errors = errors
let ls_delay_us = delay_worst * 1e6
let ls_static_na = static_worst * 1e9
echo "ls_errors = $&ls_errors"
echo "ls_delay_us = $&ls_delay_us"
echo "ls_static_na = $&ls_static_na"
.endc

.end
