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
