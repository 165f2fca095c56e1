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
stays far above 1/gm2 at the swing end; A3 keeps 61 degrees there (pm, fast_hot).

## 10. Open-loop gain at the swing end, fast_hot (not mended)
The op-amp must keep 100 dB into A1's real load at both ends of the swing. At fast_hot, sourcing about
1 uA into the string and R2 leaves stage two 0.8 uA (gm2 20 uA/V into 0.6 MOhm, 22 dB), and the first
stage gave 74 dB at 85 C. Three attempts, each read from opamp_ol at fast_hot:
1. First cut (load 2 um wide, self-cascode tops 16 um / 2 um and 100 um / 1 um): 83.1 dB. TRB sat at
   0.39 V and the load's top device left saturation.
2. Load 4 um wide with a 32 um / 2 um top: 93.5 dB.
3. Drain-side pair device 100 um / 2 um and load top 32 um / 4 um: 95.8 dB.
The row stays open at 95.8 dB. A cascoded first stage (about 20 dB more) or more stage-two current is
the fix; either changes the plan's current budget or structure.

## 11. Stray figures from the level-shifter bench
ngspice's `meas` inside a control loop prints `name = value`, which the sign-off run would have judged as
figures of the ls bench. Fix: those measures are sent to /dev/null, and each result starts at -1 so that a
failed measure counts as an error.
