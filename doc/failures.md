# KAKIA design failures

Each failure met while the first cut was built, with its cause and the fix that went in. Figures name the
bench and corner that showed them.

## 1. Input pair short of headroom at common mode 1.8 V
The first op-amp had its pMOS pair's n-well on AVDD. With 0.7 V of source-to-well bias the pair needed
0.93 V of Vsg (opamp_ol, tt), so at slow_cold (AVDD 3.0 V) and common mode 1.8 V the tail kept about 0.15 V.
Fix: the pair's wells are tied to the tail node. Vsg fell to 0.63 V and the tail keeps 0.44 V at slow_cold.

## 2. Operating point lost to the trim DACs' unit stacks
The first trim DACs built each 0.44 nA unit as a stack of 17 pMOS of 0.5 um x 10 um on VBP. With both DACs
in the macro the operating point never converged; ngspice's pseudo-transient fallback left the amplifier
unsettled, and the ac bench read 3.4 kHz at a gain of -18 dB. Fix: the units run in deep weak inversion as
single 20 um x 10 um devices (one device of m = 2^k a bit) from a 28 nA reference of their own; the worst
DNL over ten samples is 0.22 step (dac, slow_cold) and the operating point converges in seconds.

## 3. Series resistance in the bench supplies
With 1 Ohm on AVDD and 10 Ohm on DVDD the operating point of some runs failed to converge. The supplies of
the benches are now stiff sources; their impedance is no part of any row.

## 4. One operating point in fifty fell back to a pseudo-transient
Under mismatch about one reading in fifty of the trim procedure converged only through the transient
fallback, which can leave a latch half way, so the reading was refused. Fix: `rshunt=1e14` in the
configuration's simulator options (100 TOhm from every node, 33 fA at 3.3 V).

## 5. A1's trim ran the wrong way
A1's output reaches OUT inverted through R2a, so a DAC current that lowers A1's output raises OUT. The
procedure takes a higher code to lower OUT, and measured A1's step as -166 uV a code (trim, tt). Fix: A1's
DAC outputs are crossed at the top level.

## 6. Stability bench switched its own gains off
The pm bench kept the supply levels as vectors named avdd and dvdd; in each later plot those names meant
the AC node voltages (zero), so the gain pins and the sampler gates were driven to 0 V and most operating
points failed. Fix: the levels are kept as control variables. The same bench left the sampling capacitor
floating while its switch was open; it is now emptied by a reset switch, as between conversions.

## 7. Trim readings unsettled
The first trim instrument read each offset from a 400 us transient that began with every gain pin low,
so the operating point failed and the reading had not settled (OUT still moving at 400 us). Fix: each
reading is a DC operating point with every pin held, and the deck checks the fifteen level-shifter
outputs against their pins; a wrong latch or a fallback operating point fails the reading.

## 8. Common-mode loop of A1 and A2 under 55 degrees
With the planned 0.6 pF from each output to its feedback node, the pm bench opened both input loops in
common mode and read 45 to 51 degrees at tt over the four gains, against 75 to 90 in differential mode.
The tap's Thevenin resistance and the pair's gate capacitance put a pole near the crossover. Fix: 1.0 pF
each (1.5 pF gave more margin but cost bandwidth at slow_cold through R1) together with the larger
nulling resistor of the next item; the worst common-mode figure is now 65 degrees (pm, fast_hot).

## 9. A3 at 52 degrees at fast_hot
A nulling resistor near 1/gm2 at rest (62 kOhm) left A3 52 degrees into 12 pF at fast_hot with OUT at
VREF + 1 V, where stage two has lost current and rhigh is at its bcs value and 85 C. Fix: 400 kOhm, which
stays far above 1/gm2 at the swing end; A3 kept 61 degrees there (pm, fast_hot) until the op-amp was
re-sized (items 12 and 13).

## 10. Open-loop gain at the swing end, fast_hot
The op-amp must keep 100 dB into A1's real load at both ends of the swing. At fast_hot, sourcing about
1 uA into the string and R2 leaves stage two 0.8 uA (gm2 20 uA/V into 0.6 MOhm, 22 dB), and the first
stage gave 74 dB at 85 C. Four attempts, each read from opamp_ol at fast_hot:
1. First cut (load 2 um wide, self-cascode tops 16 um / 2 um and 100 um / 1 um): 83.1 dB. TRB sat at
   0.39 V and the load's top device left saturation.
2. Load 4 um wide with a 32 um / 2 um top: 93.5 dB.
3. Drain-side pair device 100 um / 2 um and load top 32 um / 4 um: 95.8 dB.
4. Stage two at 2.5 uA (five copies of the bias diode), the change that the bandwidth at the crossings
   needed (item 12): 102.0 dB, so stage two keeps 1.3 uA at the swing end.

## 11. Stray figures from the level-shifter bench
ngspice's `meas` inside a control loop prints `name = value`, which the sign-off run would have judged as
figures of the ls bench. Fix: those measures are sent to /dev/null, and each result starts at -1 so that a
failed measure counts as an error.

## 12. Bandwidth under 20 kHz at hot with wcs passives
The first cut gave 23.6 kHz at slow_cold but 18.9 kHz at slow_hot (ss, 3.0 V, 85 C, wcs passives) and
19.4 kHz at ff, 3.0 V, 85 C with wcs passives (ac, crossings). In weak inversion gm1 falls as 1/T, and Cc
and rhigh both rise at wcs, so hot with wcs passives is the slow case, which no signed-off corner reaches.
Fix: Cc from 2.5 to 2.0 pF (GBW 1.25 times) and stage two from 2.0 to 2.5 uA, so that gm2 and A3's output
pole rise by the same factor. Bandwidth became 23.3 kHz at slow_hot and 23.9 kHz at the fast hot crossing
on the schematic, the supply current 9.74 uA at tt.

## 13. An rhigh nulling resistor fits only one end of the range
After the change of item 12, A3 kept 56.5 degrees at fast_hot (VREF + 1 V, sampler connected, pm). A larger
rhigh nulling resistor lifts the margin there (550 kOhm gave 62.5 degrees and 700 kOhm 67.1), but rhigh
spreads 2.2 times between bcs at 85 C and wcs at -40 C. At the cold corners gm1 Rz then passes unity, the
loop gain stays flat past the zero, and A3 fell to 33.7 degrees (550 kOhm) and 16.7 degrees (700 kOhm) at
slow_cold, against 75.8 degrees with 400 kOhm. More Cf3 (0.8 pF) gave 63.8 degrees at fast_hot and 48.4 at
slow_cold for the same reason. Fix: Rz of 400 kOhm in rppd, which spreads 1.2 times over the corners (TC1
+170 ppm/K, sheet +-10%). A3 then keeps 62.9 degrees at fast_hot, and bandwidth at slow_hot stays at
23.2 kHz (pm and ac on the schematic, outside CI).

## 14. Substrate ties out of reach in the first op-amp layout
The first layout of the op-amp put its mirror rows and XM6 inside one ring of substrate ties, and
the project's LU.b measurement found two N+ areas at 22.65 um from the nearest tie. Fix: a strip of ties
across the middle of the nMOS block; the worst distance is now 12.85 um (rules bench).

## 15. Noise bench lost on the extracted core
The noise bench printed the share of one input-pair device by its schematic name. In the extracted op-amp
that device is several segments with other names, so the line failed and voided every noise run of the
first whole run on the extracted core. Fix: the bench prints only the shares of an R2 unit and a string
unit, which stay schematic; the row that checks rhigh noise reads the former.

## 16. Stability runs past their time limit on the extracted core
On the extracted core each operating point took about 3000 iterations of gmin stepping, and pm, which
solves one before each of its AC analyses, ran past the sign-off command's 30 minutes at tt and slow_cold.
Fix: A3's loop is opened at gain 10 only, where its margin was lowest (it moved less than 0.2 degree over
the four gains at tt and fast_hot), which removes a third of the runs, and the bench may take 90 minutes.
Item 20 later removed the cause.

## 17. First trim reading at ss, -40 C with bcs passives
At the crossing of slow transistors, AVDD 3.0 V, -40 C and bcs passives, one of two mismatch draws
(sample 2) stopped the trim before any code was set: its first reading, a cold start at gain 2 and mid
codes, failed dynamic and true gmin stepping and source stepping, and only ngspice's transient fallback
reached an operating point, also when solved once more from that fallback's node voltages (trim,
doc/crossings.md). The fallback is refused because it can stand on an unsettled point; in drift at
slow_cold it read +202 mV where the true DC point reads -3.4 mV, and here, solved again by Newton from
its own solution, it moved by 3.03 mV. Fix: every reading starts from the rough values of item 20, from
which Newton converges on both draws, and the trim sets codes on both (doc/crossings.md). A reading whose
operating point only the fallback reaches is now taken from the end of a 4 ms transient from AVDD at
0 V with every pin held, once OUT - VREF has moved less than 1 uV over its last 1 ms and every latch
sits at its pin's level; its log and the bench's comments say so. On the draw that failed, that
transient read -2.94703 mV, as the operating point from the rough start does. It runs 4 ms because
each DAC's diode node comes down from AVDD on its 28 nA reference, and at tt OUT - VREF was still
21 uV away at 1 ms.

## 18. Model against the transistors at the trimmed codes
The model's first parameters came from nominal block runs at each corner, with only the offsets taken
from the sample's mid-code readings. At tt, 3 of 10 samples then missed model_agreement's 40 uV (53.5,
64.3 and 68.3 uV, model bench on the extracted core): A1's step varied 4.4 % (sigma) from sample to
sample, and the model's nominal step put that times the code distance from mid straight into the
comparison. A second attempt cut the spread at its source. The DAC reference mirror went from
XMN1/XMN2 at 10u/10u and XMR at 2u/9u to 4u/60u and 4u/18u (trim_dac6 drawn again, DRC and LVS clean),
and the spread fell to 2.3 %, but one sample of ten at tt still missed, at 42.5 uV. Schematic runs at
tt with four times the area in any one of the reference mirror, the op-amp's tail, pair or mirror load,
the bias diode, the DAC units or the switches moved the spread by 0.4 % at most, so no single device
remains to enlarge. Fix: the blocks
are run under the sample's own mismatch draw. The loop deck places them in kakia_core's order, so
ngspice gives them the draw that they have inside the macro; the bench checks this by requiring the
blocks' vOS2 - vOS1 to lie within 50 uV of the readings' (it lies within 2 uV), and the worst error at
tt fell to 9.7 uV.

## 19. Well tie out of reach after the DAC reference was lengthened
When XMR in trim_dac6 went from 2u/9u to 4u/18u, its only well tie stayed at the left end, and the kit's
DRC found the far end of its P+ at more than 20 um from it (LU.a, at 63.59, 22). Fix: a second ntap at
the right end of XMR, joined to the AVDD trunk like the first; the cell is DRC clean and matches in LVS
(signoff/trim_dac6.toml).

## 20. Every operating point of the extracted core by gmin stepping
With the op-amp and trim_dac6 extracted, Newton failed from zero at every operating point of the whole
macro, and ngspice reached each through some 2600 iterations of dynamic gmin stepping (16 s at tt). The
stability bench solves 72 of them and took 21 minutes at tt, and each command bench spent 26 s on its
first trim reading. The cause is the op-amp's first stage: the pair's n-wells sit on the tail (item 1),
a node set only through weak-inversion channels, so Newton from zero failed even for one op-amp in unity
feedback, while with the wells on AVDD it converged. Fix, with no change to the circuit: every deck
starts Newton from rough values (benches/nodeset.inc), each tail one Vsg above its inputs, the load
nodes, VBP, the loop nodes and every level-shifter output at the level its pin sets, and Newton reaches
the same point in about 50 iterations. Values as at tt sent Newton back to gmin stepping at slow_cold
(with the output at VREF + 1 V) and at fast_hot (with the bridge at 0.8 V), where the tails lay 0.14 V
from them, so each value carries a temperature coefficient and the decks pass the header's temperature.
The stability and noise benches change their pins by alterparam and reset, so that the latches start
at the new levels. At tt the stability bench now takes 2.2 minutes (21 before) and the trim bench
2.9 minutes for ten samples (6.8 before). In the runs made at tt, slow_cold, fast_hot and the two hot
crossings with wcs passives, no operating point of the whole macro needed gmin stepping.

## 21. Trim readings that depended on where Newton started
Each trim reading started Newton from the last reading's node voltages, and at the header's reltol of
1e-4 Newton could stop short of the true point. On sample 10 at tt the last reading lay 87 uV at OUT
from a cold start, and offset_trimmed read -38.6 uV where the true point gives -29.9 uV (trim, tt).
Fix: each reading starts from the rough values of item 20 and is solved twice in one run, by a dc sweep
of a source on a node of its own, the second time by Newton from the first solution. It is kept only
when the two agree within 1 uV at OUT, otherwise it is solved from zero in the same way, and a reading
that still moves stops the procedure. At reltol 1e-4 the second solution moved by up to 4 uV at
slow_cold and fast_hot, and 9 of 72 readings there went on to a cold start, so the readings are solved
at reltol 1e-6, where the two solutions agree within a few nV in the same number of iterations.

## 22. DAC wake-up: the units' gate line on 28 nA
In power-down each trim DAC's gate line VBD is tied to AVDD. On waking, only XMN2's 28 nA pulled it back
across the gates of the diode and the units, about 50 pF in A1's DAC: it slewed for some 800 us and then
settled with C/gm of about 60 us, and A1's units took 983 us to come within 2 % of their current (DAC
alone, schematic, tt), where OUT at gain 10 and the code ends needs 2 %. Three assists were tried, each
in its own cell (cells/dac_wake.sp), on the same DAC runs:
1. A slew current of up to 32 times the reference, stopped and latched by a replica of the units that
   compares the line with the reference's share: 263 us. The replica's node, driven by a few nA, turned
   the assist off late, and the line went 100 mV below its level, from where the diode's own 60 us time
   constant set the rest.
2. The same replica with its shortfall mirrored 50 times onto the line as a pull-down, so that the
   assist fades as the line nears its level, the share taken from the reference mirror's diode NR: the
   assist started 30 us late, because NR itself rises from AVSS on 28 nA into 1 pF.
3. The share taken from VBP by its own copy of XMR through a small nMOS mirror, which settles in a few
   microseconds. At four times XMR's length the share came out 20 % high at tt and the assist held the
   line 6 mV low; at five times it held it within 1 mV. A window of 100 us ended the assist before the
   line had moved at slow_cold, where its swing is 0.6 V (588 us), so the window is some 300 us long
   and the assist ends by itself. The window's end then kicked OUT by up to 1 mV, first through the
   switch beside the line (moved under the mirror), then through XQP's gate capacitance on VBP when its
   source was switched, and through AVDD into VBP when its gate was; XQP's drain is switched now.
The wake-up at gain 10 and the code ends on the largest-offset sample is then 101 us at tt on the
extracted core (wake bench).

## 23. Ideal bias source with the pin let go
In power-down the IBIAS diode is cut from the pin. The benches' ideal 500 nA source then drove the pin
towards -500 V, and once the pin was tied to AVSS inside the macro, the transients still stopped with a
timestep too small where the pin's switches changed over. Fix: the pin is tied to AVSS in power-down
(cells/bias.sp), the series switch is a transmission gate, so that it stays closed while the pin pulls
the diode node low on waking, and the benches' source runs out of compliance below about 0.2 V
(benches/rig.sp), as a transistor sink does; at the pin's 2.6 V it is the 500 nA it was.

## 24. Timestep too small at the power-down entry and the wake-up
Transients of the whole macro through a power-down stopped with a timestep too small at the power-down
entry or at the wake-up, at ngspice's default trtol of 7 and with steps of up to 1 us, on the extracted
core at fast_hot and tt. At trtol 1 the pd and pd_overlap runs pass. The wake-up runs, which last 1.5 ms,
also stopped at steps of up to 0.2 us at one setting and not at another, so the wake bench repeats a
run that stops so with a finer step and prints the step that held.

## 25. Pair nodes far from AVDD in power-down
With the gates and the tail clamped to AVDD, the pair's inner nodes SA and SB (2.2 V awake) are joined
to AVDD only through the pair at Vsg = 0 and would take seconds to follow; the drain-side devices would
sit at 1 V of reverse Vsg. Fix: SA and SB have clamps of their own; every pair device sits within 1 uV of
Vsg = 0 in power-down (pd bench).

## 26. Op-amp layout with the input switches and clamps
The switches' nMOS were drawn in a new row in the substrate ring and the pMOS switches and clamps in a
second row of the AVDD well. The kit's DRC then found P+ of the new row more than 20 um from the well's
one tie strip (LU.a), so the well has a second strip below the rows. The layout script also placed no
gate contact on a 0.45 um gate, whose poly is narrower than its contact row; such a gate now takes one
centred contact. The cell is DRC clean and matches in LVS (signoff/opamp.toml).

## 27. A whole power-down sequence inside one time step
On the 1 ms DVDD ramp of pdseq the simulator, at the default charge tolerance, took one 19 ns step across
the whole sequence, so the three phases could not be told apart. Fix: the bench sets chgtol to 1e-16 C
and trtol to 1; each phase then takes several steps (about 6 ns each at tt) and the run lasts 13 s.

## 28. Operating point of the power-down cells at -40 C
With the project's rshunt of 1e14 the first sequencer failed dynamic and true gmin stepping and source
stepping at slow_cold, and the transient fallback left a state that read 0.38 nA of power-down current
(pdseq, slow_cold) where the true one is 7 pA. Two causes were found. Inner nodes of the gate stacks
floated in one of the two states, with nothing but the 1e-14 S shunt at -40 C, and ls_pd set power-down
only through its 15 nA pull-up, so that gmin stepping settled the sequencer's loops first and then had
to turn them over. Fix: every inner stack node has a keeper on the gate of its neighbour, and ls_pd
drives its latch from both IN and its complement like ls_up, with the pull-up kept for DVDD loss. The
two cells beside the whole macro (schematic op-amps) now converge by gmin stepping at the three corners,
awake and powered down. A sweep of 80 operating points of the two cells alone (tt, ss, ff, sf, fs;
-40, 0, 27, 85 C; 3.0 and 3.6 V; both states) still falls back at two sf points (outside CI).

## 29. A phase turned back part way hid from the next one
The sequencer first read each pair of drives from the net that switches last. When PD returned just as a
phase began, the first net of the pair had left its rail and the last had not, so the next phase saw
the pair at rest, and CON rose while CLP was still above 0.35 V (0.03 ns of overlap, pdseq cut pulse,
slow_cold). Reading CONB directly in the bias and clamp gates and skewing the second inverters of the BON
and CLP pairs, so that the last net moves only once the first is near its rail, still left 0.31 ns when
REQ turned as CLP began (ss, -40 C, AVDD 3.6 V). Fix: each device that starts a phase is 0.3u/4u, so a
drive that turns back reaches its rail before the next phase leaves its own.

## 30. Detector node kicked below AVSS
A rail detector's output, held by its 0.3u/40u device, drove the connect gate directly. When REQ turned,
the gate's inner node coupled it to -1.4 V, which opened the gate's pMOS and let CON start (0.84 ns of
overlap, pdseq, tt). Fix: two plain inverters after each detector.

## 31. Skewed drivers too weak to reach the rail
With 0.3u/2u on the weak side of the skewed BON and CLPB drivers, CLPB took some 40 ns to come within
0.32 V of AVDD while its detector had already flipped, and the next phase started 10 ns early by the
bench's measure (pdseq, tt). Fix: the weak side is 1u/0.45u against 2u (CLPB) and 0.5u/0.45u against
4u (BON), and the gap is 7.0 ns or more at every corner.

## 32. Operating point of the whole macro at slow_cold
At slow_cold the operating point of the whole macro failed dynamic and true gmin stepping and source
stepping on three samples of ten, each op taking 600 to 880 s before the 4 ms power-up transient that
stands in (about 340 s more); gain error, trim and CMRR at slow_cold took some 5,000 s of CPU each, and
the CI run was stopped at its 7,200 s. A full nodeset from the converged transient, reltol 1e-4 and an
ideal bias source did not help; with the DAC wake-up cells removed the op converged at once. In the
awake state the assist's share node Q is held only by XQN's diode at zero current and by leakage, and
at -40 C Newton could not place it. A tie of Q to AVSS outside the wake-up window brought the trim at
slow_cold to 61 s for ten samples, with the wake-up within 2.5 us of what it was (150.7 us with the tie,
153.1 us without, tt). Once the op-amp's Rz and the sequencer's detector capacitors had moved every
later device's mismatch draw, samples 7 and 8 at slow_cold failed once more; F (the mirror's diode) and
AD (between XN4 and XNE, both off) were the nodes left to leakage. Fix: XKQ, XKF and XKA tie Q, F and AD
to AVSS outside the window (cells/dac_wake.sp); every reading of the trim at slow_cold then converges
without gmin stepping (trim, slow_cold, ten samples in 76 s).

## 33. Rail detector kicked past its rail at slow_cold
At slow_cold the pd transient stopped with a timestep too small 1.77 us in, as CLPB fell: the CLPB
detector's node swung to -1.4 V through the 14 fF of gate to drain of its 0.3u/40u device. A series
switch before an always-on long device removed the kick but let the detector flip before its input
reached the rail, and the smallest gap between phases fell from 8.8 to 1.0 ns (pdseq, tt). Fix: 37 fF
(cap_cmim, 5u x 5u) from each detector node to the rail that holds it; the pd transient then runs at
slow_cold and the smallest gap is 41 ns at tt (pdseq). Sign-off's solver settings are unchanged.

## 34. A3's margin after the input switches
With the series switches and clamps in the op-amp, A3 kept 55.9 degrees at fast_hot (pm, bridge at
0.8 V, extracted core), against 57.2 before them. Two changes were tried on the pm decks of fast_hot and
slow_cold, each alone:
1. Cf3 from 0.5 to 0.6 pF: 58.8 degrees at fast_hot, 89.5 at slow_cold; A1 and A2 unchanged.
2. Rz from 400 to 480 kOhm (rppd, 943 um in fifteen pieces): 59.3 degrees at fast_hot, 87.6 at
   slow_cold, and A1 and A2 gain 5 and 7 degrees at fast_hot.
Fix: the second, in the op-amp change that the switches made anyway; the cell grows by 6 um in width.

## 35. The wake-up and the assist's share
The wake-up took 150.7 us at tt, 178.6 us at slow_cold and 164.9 us at fast_hot (wake), against a goal
of 100 us; A1's gate line slews 0.4 to 0.6 V on some 280 nA of assist for about 100 us. Three changes
were tried on the wake decks of the largest-offset draw, c1 63 and c3 31:
1. The mirror onto the line doubled (XN4 m=10): the slew halved, but the assist turned off late and left
   the line 3 mV low, from where the reference's own 60 us time constant set the rest: 192.3 us at
   slow_cold against 178.6.
2. Once Rz and the detector capacitors had moved the mismatch draws, the largest-offset draw at tt was
   sample 3, whose assist stopped 1.8 mV above the line's level and woke in 227 us, past the row's
   200 us. The share mirror four times larger in area (XQN and XS 4u/16u), for less mismatch: 239 us.
3. 5 % more share (XQP 2u/43u instead of 2u/45u), so that the assist ends nearer the level: 133.9 us at
   tt, 178.1 us at slow_cold and 96.9 us at fast_hot (wake, three corners).
The third is kept; the goal of 100 us stays open in signoff/pending. What is left is the last
millivolts on the reference's own time constant, which a faster DAC reference would shorten.

## 36. The DAC bench on the bias cell's old ports
When the bias cell took its power-down ports (BON, BONB), benches/dac.sp and the ideal bias of its test
case still placed it with four, and every run of the dac bench stopped on "too few parameters"; it showed
first in the crossings (doc/crossings.md, dac at every crossing), before a CI run reached it. Fix: the
bench holds the bias awake (BON at AVDD, BONB at AVSS) and the test case's ideal bias takes both ports.
Rerun at the crossings, the worst DNL is 0.190 step (fast_cold, sample 6).

## 37. Operating points by gmin stepping
CI took 63 minutes, and on a slower machine pm at slow_cold ran past the sign-off command's 30 minutes:
the operating points of its AC analyses, and 81 of 210 drift readings, went to some 3,000 iterations of
gmin stepping (design review DR31). Single operating points of the extracted core, run outside the
project on pm's deck with its corner sections swapped (ss, tt, ff, sf and fs; -40, 27 and 85 C; 3.0 and
3.6 V; gains 2 and 10; OUT at VREF and VREF +- 1 V; bridge at 0.8 and 1.8 V), showed four causes:
1. benches/nodeset.inc started each pair's non-inverting gate at the common mode whatever the input, so
   at gain 2 and OUT = VREF + 1 V the pair began 0.25 V out of balance (3,536 iterations at tt, 73 with
   the gate at its pin).
2. The levels followed temperature only, with coefficients fitted where process and temperature move
   together (slow_cold, fast_hot): ff and ss at 27 C and tt at 85 C stepped.
3. The sequencer's gates and rail detectors started from zero; with the levels corrected, 24 of 60
   points still stepped, and 4 of 60 with those nodes at their awake levels.
4. Newton's default limit of 100 iterations: from a good start the core takes up to 173. With itl1 500,
   1 of 240 points stepped (fs, -40 C, 3.0 V, gain 10, bridge at 0.8 V, no configured corner).
Fix: each level is fitted over the five processes and three temperatures, with the process taken from
the kit's own corner factor for the oxide (benches/levels.inc); the gates start at their pins; the
sequencer's nodes start awake; itl1 is 500. A nodeset on each tap gate's middle node (two pMOS in series)
was tried as well and sent 15 of 240 points back to gmin stepping; it is left out. With the FB ties of
item 41 every reading of one tt draw went by gmin stepping again, until the bias diode's node started
at VBP's level; then, over the 720 readings of trim, gain error, CMRR and drift (full run of the
working tree), two CMRR readings at slow_cold (bridge at 0.8 V) and one drift reading at 85 C still
stepped, and went by Newton once the first stage's outputs and each pair's inner nodes started at
their levels (trim, gainerr, cmrr and drift rerun through signoff sim at the three corners, ten draws each: no
reading of the 120 runs stepped). Each ac now keeps its
own operating point (keepopinfo), from which the conditions are read, in place of a separate op.

## 38. The third solution of a reading carried half the bias
A trim reading is solved by a dc sweep of a dummy source, so that Newton solves it again from its own
solution. With a third point, the last solution moved 91 uV at OUT (trim, slow_cold, sample 1), and the
reading went on to a solution from zero that ran past 20 minutes. A dc sweep hands B sources the value of
the point before as time, and rig.sp's bias source, which stops at 1 s, carried half its 500 nA at the
third point. Fix: the reading's deck sets the stop far beyond any sweep value (bias_stop 1e6).

## 39. A tighter reltol stopped Newton
At reltol 1e-6 the second solution of a reading moved 1.0 to 1.4 uV at OUT in 14 of 720 readings (the
tolerance there is 1.5 uV), more than the 1 uV within which two solutions must agree, and each then went
to a solution from zero by gmin stepping. reltol 1e-7 was tried: at slow_cold, sample 5, gmin and source
stepping failed and the point fell back to a pseudo-transient. Fix: reltol stays 1e-6 and a third
solution is taken; the last two agree within 1 uV.

## 40. pd started at mid codes with its code pins low
The pd bench's starting point set the latches to mid codes while its code pins, as in every transient
bench, start low and rise at 1 us, so its operating point went to gmin stepping at tt. Fix: its
starting point takes codes 0, as iq's and func's do.

## 41. FB1 and FB2 floating in power-down
With every tap and both input switches open, FB1 and FB2 float in power-down (1.44 to 1.90 V on leakage,
design review DR33). Held at AVSS and AVDD for 15 us of power-down and released (kick's deck at tt,
outside the project), they were still 0.24 and 0.29 V from their level when the bias returned, 0.1 us
after the taps close, and the charge into INP less INN at the wake-up rose from 0.0003 to 0.059 pC. So a
floating FB is not free at the wake-up. Fix: while the clamps are on, FB1 is tied to INN and FB2 to INP,
the op-amps' other inputs, by a transmission gate each (cells/kakia.sp); they hold FB within 5 uV of the
pin powered down (pd, row pd_fb_tie).

## 42. CI's time before the operating points were mended
This history stood in the README's CI paragraph until the operating points came from Newton. Before the
power-down cells, the clean-clone run of commit 13e6b5f took 40 minutes; with them, the run of commit
560089b did not finish within CI's 120 minutes. At slow_cold three of the ten mismatch draws then failed
every DC method at every operating point of the whole macro, 600 to 880 s each, before the 4 ms
power-up transient that stands in took some 340 s more: the wake-up assist left three nodes to leakage in
the awake state (item 32). With those nodes tied, the run of commit 9bef0e7 took 63 minutes on 8 cores,
46.5 of them for the whole-amplifier configuration's rows and 14.5 for its planted faults; none of the
750 trim, gain-error and CMRR readings fell back, 82 reached their point by gmin stepping (about 16 s
each), and of the 210 drift readings three fell back and 81 went by gmin stepping. The stability bench at
slow_cold took some 21 minutes, its AC analyses' points by gmin stepping. On a slower machine the run of
commit 9340bcd passed 120 minutes, with pm at slow_cold past the sign-off command's 30 minutes (design
review DR31). Item 37 gives the causes and the fix.

## 43. func stopped at the reset's power-down entry
With the bias diode's starting value (item 37), func at fast_hot stopped 0.23 us into its transient with
a timestep too small at IBIAS, where the reset powers the macro down and IBIAS's switches change over;
its operating point was the same within 10 uV as the run that passed. pd_overlap had stopped in the
same place at trtol 7 and runs at 1. Fix: func runs at xtrtol 3, which passes it in 528 s against
676 s at 1 (run at fast_hot through ngspice on the same deck).

## 44. A trim step that followed absolute temperature
Each DAC steered a fixed copy of IBIAS, so its correction at the op-amp's input, I / gm1, rose as
absolute temperature: A1's step was 118.8 uV at slow_cold and 192.5 uV at fast_hot against 151 uV at tt
(design review DR27). Fix: dac_ref, a quarter-size replica of the input pair whose differential current
for 19 mV across its gates is the DACs' reference, so the step is that voltage times a fixed gm ratio.
Two causes of drift were found on the way (a deck of the bias, one op-amp as a follower and the DAC
units, ngspice at ss, tt and ff and -40, 27 and 85 C, outside the project):
- The resistor's current came from a 4u/18u copy of the 10u/2.5u bias diode, and the ratio of the two
  moved 9 % from -40 to 85 C. The copy now has the diode's length (2.5u/2.5u).
- At ff and 85 C each unit leaked some 50 pA from its 20 um drain at the load node's 0.7 V (GIDL), which
  added 9 % to the step there. Each bit now has a cascode (0.5u/1u a unit) that holds the units' drains
  at the diode's own Vsd; the step then varied under 1.1 % at every process.
The resistor is rppd, whose TC1 of +170 ppm/K the kit's model does apply (a resistor alone at -40, 27
and 85 C moved -0.96 % and +1.12 %).

## 45. dac_tc's operating points at ss and 27 C
The first dac_tc, with starting values for the reference's gates, tail and diode alone, went by gmin
stepping at ss, 3.0 V and 27 C on half the draws. The replica's inner nodes and B's diode, and then each
unit's drain between unit and cascode (one draw in ten still), take starting values now, in dac_tc,
dac and nodeset.inc. The wake-up assists, in turn, take none: with the replica's drain set near AVDD and
the mirror's gate at AVSS, Newton on the extracted core failed at tt and fell to gmin stepping.

## 46. A wake-up assist that stopped off the line's level
With the new reference, the wake bench at fast_hot took 297 us on its largest-offset draw (codes 0/0):
the assist left the gate line 6 mV low, which the line's own 90 us time constant then had to undo. Runs
of the wake bench's deck at tt, slow_cold and fast_hot on that draw (ngspice, outside the project) found
four causes, fixed in turn:
- The share came from VBP, a fixed current, while the reference now follows 1/T. It is taken from the
  reference diode NR.
- A 1 um wide quarter copy of the 4 um mirror carried 76 to 87 % of its share (narrow-width Vt, over
  process and temperature). Every NR mirror is now made of 1 um fingers, so the share is exact. A
  4u/235u share was exact too, but its 940 um2 of gate slowed NR's rise at the wake-up by some 80 us.
- The replica's drain sat on E, 50 mV under AVDD as the shortfall ended, where a weak-inversion device
  at 85 C gives a fifth less: the replica is cascoded as the units are.
- The window that ended the assist after 300 to 400 us disconnected the share, which moved the
  cascoded replica's drain by 0.4 V, and through its gate overlap the line by 0.7 mV, 1 mV at OUT
  (365.9 us at tt). The comparison now stays on while awake and the window only ends the pull-down.
  With the pull-down on as well, the loop around the line stopped Newton on the extracted core at
  all three corners.
A share 2 % larger, to offset the bleed's dead zone, held the line low while the assist ran. Last, the
assist still carried the line 1.4 mV past its level at tt (159 us); a bleed of 2 nA in place of 1 nA
turns the mirror off sooner, and the draw woke in 104 us at tt and 114 us at fast_hot (the wake deck
with schematic DACs and the assist always on). With the extracted DACs and the window as it now is, the
wake bench's largest-offset draw wakes in 148 us at tt and 128 us at fast_hot (signoff sim), the line
still 2 mV past its level at tt.

## 47. The offset's own drift after a flat trim step
With both steps flat to 2.8 % over temperature, the trimmed offset still moved up to 173 uV at -40 C (drift,
tt, sample 6), past the goal of 150 uV. The untrimmed offsets of that draw, read at -40, 27 and 85 C
(instrument of trim/instrument.py, outside the project), show why: A2's offset less A1's moved from
124 to 243 to 317 uV and A3's grew from 843 to 909 to 951 uV, while A1's step stayed at 149.6 to
150.5 uV a code. The part's own offset drifts, faster than absolute temperature, and a trim at one
temperature cannot follow it. The goal stays open in signoff/pending with its figure.

## 48. Two layout scripts loading the kit's PCells at once
In the clean-clone CI run of commit 9f4fa59 the planted faults built their patched layouts in parallel,
and A3's DAC fault did not build: the kit's PCell library writes a preprocessed module to a fixed name
in the temporary folder and deletes it as it loads, and the dac_ref fault's script deleted it under
trim_dac5.py. Fix: each layout script points Python's temporary folder at a folder of its own before it
loads the library.

## 49. The model's block runs after the new reference
The same run reached three of the model_params and eleven of the model bench's operating points at tt
by gmin stepping: the loop block of the model had no starting values for the new DAC nodes (NR, the
gate and cascode lines, the unit drains) or the reference. They are there now, as in dac_tc, and a
signoff sim of model and model_params at tt reached every point by Newton.
