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
* 500 nA pulled out of IBIAS by a source of 1 GOhm output resistance
IBIAS  IBIAS 0     500n
RBIAS  IBIAS 0     1g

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
