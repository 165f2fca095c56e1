*------------------------------------------------------------------------------
* rig.sp  --  supplies, bias source and control drivers of every bench
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* Stiff sources: with 1 Ohm and 10 Ohm in series the operating point of
* some mismatch samples failed to converge.
VAVDD  AVDD  0     {vdd}
VDVDD  DVDD  0     {dvdd}

*------------------------------------------------------------------------------
* Bias current
*------------------------------------------------------------------------------
* 500 nA pulled out of IBIAS by a source of 1 GOhm and 1 pF. A
* deck that turns the source off sets bias_stop after including this file
* (the last .param wins).
.param bias_stop = 1
IBIAS  IBIAS 0     pwl(0 500n {bias_stop} 500n {bias_stop + 1u} 0)
RBIAS  IBIAS 0     1g
CBIAS  IBIAS 0     1p

*------------------------------------------------------------------------------
* Control driver
*------------------------------------------------------------------------------
* A DVDD-level pin: 1 kOhm source with a 1 us edge at 1 us, from level
* start to level end. A code pin starts low so that its level shifter flips
* in the transient; a gain pin starts high, because with no tap closed the
* input loops are open and the operating point has no solution.
.subckt dpin PIN params: start=0 end=0
VPIN   DRV   0     pwl(0 {start*dvdd} 1u {start*dvdd} 2u {end*dvdd})
RPIN   DRV   PIN   1k
.ends dpin
