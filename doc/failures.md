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

## 17. First trim reading at ss, -40 C with bcs passives (not mended)
At the crossing of slow transistors, AVDD 3.0 V, -40 C and bcs passives, one of two mismatch draws
(sample 2) stopped the trim before any code was set: its first reading, a cold start at gain 2 and mid
codes, failed dynamic and true gmin stepping and source stepping, and only ngspice's transient fallback
reached an operating point, also when solved once more from that fallback's node voltages (trim,
doc/crossings.md). The fallback is refused because it can stand on an unsettled point; in drift at
slow_cold it read +202 mV where the true DC point reads -3.4 mV. The case stays open in signoff/pending
until the operating point of the extracted core converges there.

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

## 20. A whole power-down sequence inside one time step
On the 1 ms DVDD ramp of pdseq the simulator, at the default charge tolerance, took one 19 ns step across
the whole sequence, so the three phases could not be told apart. Fix: the bench sets chgtol to 1e-16 C
and trtol to 1; each phase then takes several steps (about 6 ns each at tt) and the run lasts 13 s.

## 21. Operating point of the power-down cells at -40 C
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

## 22. A phase turned back part way hid from the next one
The sequencer first read each pair of drives from the net that switches last. When PD returned just as a
phase began, the first net of the pair had left its rail and the last had not, so the next phase saw
the pair at rest, and CON rose while CLP was still above 0.35 V (0.03 ns of overlap, pdseq cut pulse,
slow_cold). Reading CONB directly in the bias and clamp gates and skewing the second inverters of the BON
and CLP pairs, so that the last net moves only once the first is near its rail, still left 0.31 ns when
REQ turned as CLP began (ss, -40 C, AVDD 3.6 V). Fix: each device that starts a phase is 0.3u/4u, so a
drive that turns back reaches its rail before the next phase leaves its own.

## 23. Detector node kicked below AVSS
A rail detector's output, held by its 0.3u/40u device, drove the connect gate directly. When REQ turned,
the gate's inner node coupled it to -1.4 V, which opened the gate's pMOS and let CON start (0.84 ns of
overlap, pdseq, tt). Fix: two plain inverters after each detector.

## 24. Skewed drivers too weak to reach the rail
With 0.3u/2u on the weak side of the skewed BON and CLPB drivers, CLPB took some 40 ns to come within
0.32 V of AVDD while its detector had already flipped, and the next phase started 10 ns early by the
bench's measure (pdseq, tt). Fix: the weak side is 1u/0.45u against 2u (CLPB) and 0.5u/0.45u against
4u (BON), and the gap is 7.0 ns or more at every corner.
