*------------------------------------------------------------------------------
* nodeset.inc  --  rough starting point of the macro's operating point
*------------------------------------------------------------------------------
* From zero, Newton fails on the extracted core, because each pair's n-well
* sits on its tail, which only weak-inversion channels set, and every
* operating point took some 2600 iterations of gmin stepping. From these
* rough values Newton reaches the same point in 40 to 180 iterations. Each
* latch and each node of the sequencer's gates must start at the level its
* pins set, since one left at the other level sends Newton back to gmin
* stepping. A nodeset only starts Newton, so the result is still a DC
* solution.
*
* The deck places kakia as XDUT, so that the core is xdut.xcore, and sets
* gain, code1 and code3 (pins), common (bridge), reference (VREF), swing
* (OUT - VREF) and temperature (C) as .param. A plain deck takes the
* temperature from the header in its control section (alterparam
* temperature=$temp, then reset) before its first analysis.
*
* The levels follow process and temperature (levels.inc). From them the
* extracted core needs up to 173 Newton iterations, over ngspice's default
* limit of 100 (the configurations' itl1).
.include levels.inc

.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

*------------------------------------------------------------------------------
* Op-amps
*------------------------------------------------------------------------------
* Tails one pair Vsg above the inputs; A2's first load node lies 6 mV
* below the others, which carry a DAC.
.nodeset v(xdut.xcore.xa1.tail)={common - swing/(2*gain) + vsg_pair}
.nodeset v(xdut.xcore.xa2.tail)={common + swing/(2*gain) + vsg_pair}
.nodeset v(xdut.xcore.xa3.tail)={(common + swing/2 + reference)/2 + vsg_pair}
.nodeset v(xdut.xcore.tr1a)={vload_a}         v(xdut.xcore.tr1b)={vload_b}
.nodeset v(xdut.xcore.tr2a)={vload_a - 0.006}  v(xdut.xcore.tr2b)={vload_b}
.nodeset v(xdut.xcore.tr3a)={vload_a}         v(xdut.xcore.tr3b)={vload_b}
.nodeset v(xdut.xcore.vbp)={vdd - vsg_bias}
* bias diode at VBP's level; from the netlist's start a tt draw of the
* trim runs went by gmin stepping at every reading
.nodeset v(xdut.xcore.xbias.nd)={vdd - vsg_bias}
* each pair's inner nodes, one triode Vds of its long half below the tail;
* without them and the two outputs, two cmrr readings at slow_cold and one
* drift reading at 85 C went by gmin stepping
.nodeset v(xdut.xcore.xa1.sa)={common - swing/(2*gain) + vsg_pair - 0.065}
.nodeset v(xdut.xcore.xa1.sb)={common - swing/(2*gain) + vsg_pair - 0.065}
.nodeset v(xdut.xcore.xa2.sa)={common + swing/(2*gain) + vsg_pair - 0.065}
.nodeset v(xdut.xcore.xa2.sb)={common + swing/(2*gain) + vsg_pair - 0.065}
.nodeset v(xdut.xcore.xa3.sa)={(common + swing/2 + reference)/2 + vsg_pair - 0.065}
.nodeset v(xdut.xcore.xa3.sb)={(common + swing/2 + reference)/2 + vsg_pair - 0.065}

*------------------------------------------------------------------------------
* Trim DACs
*------------------------------------------------------------------------------
.nodeset v(xdut.xcore.nr)={vgs_dac}
* A3's DAC has 32 diode units at twice the current, so its lines sit lower
.nodeset v(xdut.xcore.vbd1)={vdd - vsg_dac}   v(xdut.xcore.vbd3)={vdd - vsg_dac - 0.028}
.nodeset v(xdut.xcore.vbc1)={vdd - vsg_dac - vsg_casc}
.nodeset v(xdut.xcore.vbc3)={vdd - vsg_dac - 0.028 - vsg_casc - 0.040}
* each unit's drain at its gate line's level, where its cascode holds it;
* without them one draw in ten of dac_tc at ss, 3.0 V and 27 C went by
* gmin stepping
.nodeset v(xdut.xcore.xd1.u5)={vdd - vsg_dac}
.nodeset v(xdut.xcore.xd1.u4)={vdd - vsg_dac}
.nodeset v(xdut.xcore.xd1.u3)={vdd - vsg_dac}
.nodeset v(xdut.xcore.xd1.u2)={vdd - vsg_dac}
.nodeset v(xdut.xcore.xd1.u1)={vdd - vsg_dac}
.nodeset v(xdut.xcore.xd1.u0)={vdd - vsg_dac}
.nodeset v(xdut.xcore.xd3.u4)={vdd - vsg_dac - 0.028}
.nodeset v(xdut.xcore.xd3.u3)={vdd - vsg_dac - 0.028}
.nodeset v(xdut.xcore.xd3.u2)={vdd - vsg_dac - 0.028}
.nodeset v(xdut.xcore.xd3.u1)={vdd - vsg_dac - 0.028}
.nodeset v(xdut.xcore.xd3.u0)={vdd - vsg_dac - 0.028}
* the reference's replica, its gates two diodes above AVSS
.nodeset v(xdut.xcore.xref.ga)={vgs_ref}       v(xdut.xcore.xref.gb)={vgs_ref + 0.019}
.nodeset v(xdut.xcore.xref.rt)={vgs_ref + vsg_pair}
.nodeset v(xdut.xcore.xref.sa)={vgs_ref + vsg_pair - 0.065}
.nodeset v(xdut.xcore.xref.sb)={vgs_ref + vsg_pair - 0.065}
.nodeset v(xdut.xcore.xref.db)={vgs_dac + 0.05}

*------------------------------------------------------------------------------
* Loops
*------------------------------------------------------------------------------
* each input at its pin, A3's at the middle of A2OUT and VREF
.nodeset v(xdut.xcore.fb1)={common - swing/(2*gain)}
.nodeset v(xdut.xcore.fb2)={common + swing/(2*gain)}
.nodeset v(xdut.xcore.inn3)={(common + swing/2 + reference)/2}
.nodeset v(xdut.xcore.inp3)={(common + swing/2 + reference)/2}
* the first stage's outputs, the whole swing apart, at each op-amp's Rz
* node, which carries no DC current; A1OUT and A2OUT are ports of the
* stability bench's wrapper, where a nodeset on xdut.a1out would stop ngspice
.nodeset v(xdut.xcore.xa1.cz)={common - swing/2}
.nodeset v(xdut.xcore.xa2.cz)={common + swing/2}
.nodeset v(out)={reference + swing}

*------------------------------------------------------------------------------
* Level shifters
*------------------------------------------------------------------------------
.nodeset v(xdut.xcore.g2h)={vdd*(gain == 2)}    v(xdut.xcore.g2l)={vdd*(gain != 2)}
.nodeset v(xdut.xcore.g4h)={vdd*(gain == 4)}    v(xdut.xcore.g4l)={vdd*(gain != 4)}
.nodeset v(xdut.xcore.g7h)={vdd*(gain == 7)}    v(xdut.xcore.g7l)={vdd*(gain != 7)}
.nodeset v(xdut.xcore.g10h)={vdd*(gain == 10)}  v(xdut.xcore.g10l)={vdd*(gain != 10)}
.nodeset v(xdut.xcore.t1h5)={vdd*bit(code1, 5)}  v(xdut.xcore.t1l5)={vdd*(1 - bit(code1, 5))}
.nodeset v(xdut.xcore.t1h4)={vdd*bit(code1, 4)}  v(xdut.xcore.t1l4)={vdd*(1 - bit(code1, 4))}
.nodeset v(xdut.xcore.t1h3)={vdd*bit(code1, 3)}  v(xdut.xcore.t1l3)={vdd*(1 - bit(code1, 3))}
.nodeset v(xdut.xcore.t1h2)={vdd*bit(code1, 2)}  v(xdut.xcore.t1l2)={vdd*(1 - bit(code1, 2))}
.nodeset v(xdut.xcore.t1h1)={vdd*bit(code1, 1)}  v(xdut.xcore.t1l1)={vdd*(1 - bit(code1, 1))}
.nodeset v(xdut.xcore.t1h0)={vdd*bit(code1, 0)}  v(xdut.xcore.t1l0)={vdd*(1 - bit(code1, 0))}
.nodeset v(xdut.xcore.t3h4)={vdd*bit(code3, 4)}  v(xdut.xcore.t3l4)={vdd*(1 - bit(code3, 4))}
.nodeset v(xdut.xcore.t3h3)={vdd*bit(code3, 3)}  v(xdut.xcore.t3l3)={vdd*(1 - bit(code3, 3))}
.nodeset v(xdut.xcore.t3h2)={vdd*bit(code3, 2)}  v(xdut.xcore.t3l2)={vdd*(1 - bit(code3, 2))}
.nodeset v(xdut.xcore.t3h1)={vdd*bit(code3, 1)}  v(xdut.xcore.t3l1)={vdd*(1 - bit(code3, 1))}
.nodeset v(xdut.xcore.t3h0)={vdd*bit(code3, 0)}  v(xdut.xcore.t3l0)={vdd*(1 - bit(code3, 0))}

*------------------------------------------------------------------------------
* Power-down nets, awake
*------------------------------------------------------------------------------
* Every deck starts awake. The sequencer's gates feed back from their own
* drives, and from zero Newton left them between the rails.
.nodeset v(xdut.xcore.pdh)=0         v(xdut.xcore.pdl)={vdd}
.nodeset v(xdut.xcore.xlpd.lat)=0    v(xdut.xcore.xlpd.latb)={vdd}  v(xdut.xcore.xlpd.inb)={dvdd}
.nodeset v(xdut.xcore.xlpd.mid)=0
.nodeset v(xdut.xcore.bon)={vdd}     v(xdut.xcore.bonb)=0
.nodeset v(xdut.xcore.con)={vdd}     v(xdut.xcore.conb)=0
.nodeset v(xdut.xcore.clp)=0         v(xdut.xcore.clpb)={vdd}
.nodeset v(xdut.xcore.g2e)={vdd*(gain == 2)}    v(xdut.xcore.g2eb)={vdd*(gain != 2)}
.nodeset v(xdut.xcore.g4e)={vdd*(gain == 4)}    v(xdut.xcore.g4eb)={vdd*(gain != 4)}
.nodeset v(xdut.xcore.g7e)={vdd*(gain == 7)}    v(xdut.xcore.g7eb)={vdd*(gain != 7)}
.nodeset v(xdut.xcore.g10e)={vdd*(gain == 10)}  v(xdut.xcore.g10eb)={vdd*(gain != 10)}
* pair gates through the closed input switches, at their own pins: A1's
* non-inverting gate on INN and A2's on INP. Started at the common mode, the
* pairs began swing/(2 gain) out of balance, and at gain 2 with OUT at
* VREF +- 1 V Newton gave up (some 3000 iterations of gmin stepping).
.nodeset v(xdut.xcore.xa1.gn)={common - swing/(2*gain)}  v(xdut.xcore.xa1.gp)={common - swing/(2*gain)}
.nodeset v(xdut.xcore.xa2.gn)={common + swing/(2*gain)}  v(xdut.xcore.xa2.gp)={common + swing/(2*gain)}
.nodeset v(xdut.xcore.xa3.gn)={(common + swing/2 + reference)/2}
.nodeset v(xdut.xcore.xa3.gp)={(common + swing/2 + reference)/2}
* the wake-up assists' window, long over, and each replica's cascoded
* drain at its gate line's level; E and F take none (set near AVDD and at
* AVSS, Newton failed on the extracted core at tt)
.nodeset v(xdut.xcore.xw1.er)={vdd - vsg_dac}  v(xdut.xcore.xw3.er)={vdd - vsg_dac - 0.028}
.nodeset v(xdut.xcore.xw1.wt)={vdd}  v(xdut.xcore.xw3.wt)={vdd}
.nodeset v(xdut.xcore.xw1.wake)=0    v(xdut.xcore.xw3.wake)=0

* the sequencer's gates and rail detectors, awake (REQ low, every drive at
* its awake rail); without them Newton failed at ss and sf at 27 C
.nodeset v(xdut.xcore.xseq.reqb)={vdd}    v(xdut.xcore.xseq.reqi)=0
.nodeset v(xdut.xcore.xseq.conhs)=0       v(xdut.xcore.xseq.conht)={vdd}   v(xdut.xcore.xseq.connh)=0
.nodeset v(xdut.xcore.xseq.conls)=0       v(xdut.xcore.xseq.conlt)={vdd}   v(xdut.xcore.xseq.conl)=0
.nodeset v(xdut.xcore.xseq.clpbhs)=0      v(xdut.xcore.xseq.clpbht)={vdd}  v(xdut.xcore.xseq.clpbnh)=0
.nodeset v(xdut.xcore.xseq.bonls)=0       v(xdut.xcore.xseq.bonlt)={vdd}   v(xdut.xcore.xseq.bonl)=0
.nodeset v(xdut.xcore.xseq.bn1)={vdd}     v(xdut.xcore.xseq.bn2)={vdd}     v(xdut.xcore.xseq.bonx)={vdd}
.nodeset v(xdut.xcore.xseq.cn1)={vdd}     v(xdut.xcore.xseq.cp1)={vdd}     v(xdut.xcore.xseq.conx)={vdd}
.nodeset v(xdut.xcore.xseq.ln1)={vdd}     v(xdut.xcore.xseq.ln2)={vdd}     v(xdut.xcore.xseq.clpx)={vdd}
