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
* 500 nA pulled out of IBIAS by a source of 1 GOhm and 1 pF, which runs out
* of compliance below about 0.2 V, as a transistor sink does. In power-down
* the macro ties the pin to AVSS, where the source then carries almost
* nothing; an ideal 500 nA there stopped the transients with a timestep too
* small as the pin's switches changed over. A deck that turns the source off
* sets bias_stop after including this file (the last .param wins).
.param bias_stop = 1
BIBIAS IBIAS 0     i = 500n*0.5*(1 - tanh((time - bias_stop)/0.2u))*0.5*(1 + tanh((v(IBIAS) - 0.1)/30m))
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
