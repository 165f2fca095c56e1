*------------------------------------------------------------------------------
* nodeset.inc  --  rough starting point of the macro's operating point
*------------------------------------------------------------------------------
* From zero, Newton fails on the extracted core, because each pair's n-well
* sits on its tail, which only weak-inversion channels set, and every
* operating point took some 2600 iterations of gmin stepping. From these
* rough values Newton reaches the same point in about 50 iterations. Each
* latch must start at the level its pin sets, since one left at the other
* level sends Newton back to gmin stepping. A nodeset only starts Newton, so
* the result is still a DC solution.
*
* The deck places kakia as XDUT, so that the core is xdut.xcore, and sets
* gain, code1 and code3 (pins), common (bridge), reference (VREF), swing
* (OUT - VREF) and temperature (C) as .param. A plain deck takes the
* temperature from the header in its control section (alterparam
* temperature=$temp, then reset) before its first analysis. With the tails
* set as at 27 C, Newton failed at -40 C and at 85 C.
.param cooling = {27 - temperature}

.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

*------------------------------------------------------------------------------
* Op-amps
*------------------------------------------------------------------------------
* Tails one Vsg above the inputs, and the load nodes, each with a hand
* estimate of its temperature coefficient. The pair's Vsg of 0.63 V at tt
* went from 0.50 V (fast_hot) to 0.77 V (slow_cold).
.nodeset v(xdut.xcore.xa1.tail)={common - swing/(2*gain) + 0.63 + 0.0015*cooling}
.nodeset v(xdut.xcore.xa2.tail)={common + swing/(2*gain) + 0.63 + 0.0015*cooling}
.nodeset v(xdut.xcore.xa3.tail)={(common + swing/2 + reference)/2 + 0.63 + 0.0015*cooling}
.nodeset v(xdut.xcore.tr1a)={0.78 + 0.0012*cooling}  v(xdut.xcore.tr1b)={0.56 + 0.0012*cooling}
.nodeset v(xdut.xcore.tr2a)={0.78 + 0.0012*cooling}  v(xdut.xcore.tr2b)={0.56 + 0.0012*cooling}
.nodeset v(xdut.xcore.tr3a)={0.78 + 0.0012*cooling}  v(xdut.xcore.tr3b)={0.56 + 0.0012*cooling}
.nodeset v(xdut.xcore.vbp)={vdd - 0.71 - 0.001*cooling}

*------------------------------------------------------------------------------
* Loops
*------------------------------------------------------------------------------
* each input at its pin, A3's at the middle of A2OUT and VREF
.nodeset v(xdut.xcore.fb1)={common - swing/(2*gain)}
.nodeset v(xdut.xcore.fb2)={common + swing/(2*gain)}
.nodeset v(xdut.xcore.inn3)={(common + swing/2 + reference)/2}
.nodeset v(xdut.xcore.inp3)={(common + swing/2 + reference)/2}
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
.nodeset v(xdut.xcore.bon)={vdd}     v(xdut.xcore.bonb)=0
.nodeset v(xdut.xcore.con)={vdd}     v(xdut.xcore.conb)=0
.nodeset v(xdut.xcore.clp)=0         v(xdut.xcore.clpb)={vdd}
.nodeset v(xdut.xcore.g2e)={vdd*(gain == 2)}    v(xdut.xcore.g2eb)={vdd*(gain != 2)}
.nodeset v(xdut.xcore.g4e)={vdd*(gain == 4)}    v(xdut.xcore.g4eb)={vdd*(gain != 4)}
.nodeset v(xdut.xcore.g7e)={vdd*(gain == 7)}    v(xdut.xcore.g7eb)={vdd*(gain != 7)}
.nodeset v(xdut.xcore.g10e)={vdd*(gain == 10)}  v(xdut.xcore.g10eb)={vdd*(gain != 10)}
* pair gates through the closed input switches
.nodeset v(xdut.xcore.xa1.gn)={common - swing/(2*gain)}  v(xdut.xcore.xa1.gp)={common}
.nodeset v(xdut.xcore.xa2.gn)={common + swing/(2*gain)}  v(xdut.xcore.xa2.gp)={common}
.nodeset v(xdut.xcore.xa3.gn)={(common + swing/2 + reference)/2}
.nodeset v(xdut.xcore.xa3.gp)={(common + swing/2 + reference)/2}
* the wake-up assists' window, long over
.nodeset v(xdut.xcore.xw1.wt)={vdd}  v(xdut.xcore.xw3.wt)={vdd}
.nodeset v(xdut.xcore.xw1.wake)=0    v(xdut.xcore.xw3.wake)=0
.nodeset v(xdut.xcore.xw1.e)={vdd}   v(xdut.xcore.xw3.e)={vdd}
