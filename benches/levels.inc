*------------------------------------------------------------------------------
* levels.inc  --  op-amp and bias levels over process and temperature
*------------------------------------------------------------------------------
* Starting values for Newton (nodeset.inc, opamp_ol.sp and the model's loop
* block). The deck sets temperature (C) as .param before including this.
*
* Each level is its value at tt, 27 C, with a term in temperature and one
* in process, fitted to the whole macro's solutions at ss, tt, ff, sf and
* fs at -40, 27 and 85 C (within 5 mV); the last two from runs of dac_ref
* and trim_dac6 alone at ss, tt and ff. With terms in temperature alone,
* Newton failed at ff and ss at 27 C and at tt at 85 C, where the two had
* been fitted together.
.param cooling = {27 - temperature}

* Process: the kit's corner sections scale the hv devices' oxide thickness,
* 1.04 at ss and 0.96 at ff, so each skew is +1 at ss and -1 at ff (half
* that for the one device type that sf or fs moves).
.param pskew = {(sg13g2_hv_pmos_toxo - 1)/0.04}
.param nskew = {(sg13g2_hv_nmos_toxo - 1)/0.04}

* pair Vsg, bias diode Vsg, the two load nodes, DAC reference diode Vgs,
* DAC gate line's Vsg, the DAC cascodes' Vsg and the reference replica's
* gate level, in V
.param vsg_pair  = {0.6296 + 1.383e-3*cooling - 1.62e-6*cooling*cooling + 0.050*pskew}
.param vsg_bias  = {0.7070 + 1.148e-3*cooling - 1.52e-6*cooling*cooling + 0.052*pskew}
.param vload_a   = {0.7781 + 0.625e-3*cooling - 0.50e-6*cooling*cooling + 0.051*nskew}
.param vload_b   = {0.5604 + 1.030e-3*cooling - 1.29e-6*cooling*cooling + 0.046*nskew}
.param vgs_dac   = {0.6248 + 1.130e-3*cooling + 0.045*nskew}
.param vsg_dac   = {0.4264 + 2.240e-3*cooling + 0.047*pskew}
.param vsg_casc  = {0.6483 + 2.740e-3*cooling + 0.080*pskew}
.param vgs_ref   = {1.2905 + 2.190e-3*cooling + 0.110*nskew}
