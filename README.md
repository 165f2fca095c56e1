# KAKIA

KAKIA is a micropower three-op-amp instrumentation amplifier, a hard macro for a microcontroller's
bridge-sensor input on IHP SG13G2. It runs from 3.0 to 3.6 V and -40 to 85 C. Once settled it draws 9.98 uA
at 3.3 V and 27 C, and more for some hundreds of microseconds after each power-up and wake-up (the
datasheet, section 8). Its gains of 2, 4, 7 and 10 are set by Kelvin taps on an rhigh string, and its
offset is trimmed in production by two binary current DACs and a fixed five-reading procedure that a tester
runs (trim/). A control block in the 1.2 V domain (rtl/kakia_ctrl.sv) loads the gain and both codes and
changes gain without opening the input loops. A PD pin powers the macro down between conversions with every
input pair's gates clamped to AVDD, so that the pairs age alike, and a Verilog-A model (model/kakia.va)
stands for the macro in a user's simulation. The datasheet is doc/datasheet.md.

## 1. Block diagram

```
 INN ──► A1(+)   A1OUT ──┬──────────── R2a ──► A3(-) ◄── R3a ── OUT ──► 10 pF ∥ 2 pF sampled at 10 kHz
   A1(-) ◄── FB1 ◄── TG ─┤ gain_string        A3(+) ◄── R3b ── VREF
                         │ 280 rhigh units,   A3(+) ◄── R2b ── A2OUT
                         │ taps ±70 ±35 ±20   A3 ◄══ trim_dac5 ◄══ T3[4:0]
   A2(-) ◄── FB2 ◄── TG ─┤ ±14 from centre    A1 ◄══ trim_dac6 ◄══ T1[5:0]
 INP ──► A2(+)   A2OUT ──┘                    R2 = R3 = 2 MΩ, Cf3 0.5 pF across R3a and R3b
                 CfA 1.0 pF A1OUT→FB1 and A2OUT→FB2
 IBIAS (500 nA pulled out) ──► bias ── VBP ──► every tail, stage-two load and DAC reference
 G2 G4 G7 G10, T1, T3 (DVDD levels) ──► 15 × ls_up ──► tap switches and DAC switches (AVDD levels)
 PD (DVDD level) ──► ls_pd ──► pd_seq ──► bias off, input switches, clamps, tap gates, DAC ties (AVDD)
```

OUT - VREF = G (INP - INN), G = 280 / (units between the two closed taps).

| cell | file | function | view in the runs |
|---|---|---|---|
| opamp | cells/opamp.sp, layout/opamp.py | two-stage Miller op-amp, self-cascoded pMOS pair, weak-inversion stage two, Cc 2.0 pF and an rppd nulling resistor, input switches and power-down clamps; A1, A2, A3 | extracted layout |
| trim_dac6 | cells/trim_dac6.sp, layout/trim_dac6.py | A1's 6-bit weak-inversion unit DAC with cascoded units, steering into A1's load | extracted layout |
| trim_dac5 | cells/trim_dac5.sp, layout/trim_dac5.py | A3's 5-bit DAC, same scheme | extracted layout |
| dac_ref | cells/dac_ref.sp, layout/dac_ref.py | both DACs' reference: a quarter-size replica of the input pair with 19 mV of rppd across its gates, so each step at its op-amp's input holds over temperature | extracted layout |
| gain_string | cells/gain_string.sp | 280 rhigh units with Kelvin taps and 1.0 pF common-mode bypass (written by cells/gain_string.py) | schematic |
| diff_res | cells/diff_res.sp | R2a, R3a, R2b, R3b of 2 MOhm as eight units each, Cf3 | schematic |
| bias | cells/bias.sp | pMOS diode on IBIAS giving VBP, with a filter and the power-down switches | schematic |
| ls_up | cells/ls_up.sp | DVDD to AVDD level shifter, true and complement | schematic |
| ls_pd | cells/ls_pd.sp | PD's shifter, which reads powered down while DVDD is absent | schematic |
| pd_seq | cells/pd_seq.sp | self-timed sequencer at AVDD level: bias, input switches, clamps | schematic |
| tap_gate | cells/tap_gate.sp | a gain tap's drive, open while the clamps are on | schematic |
| dac_wake | cells/dac_wake.sp | a trim DAC's power-down ties and wake-up assist | schematic |
| kakia | cells/kakia.sp | the macro and its core, with estimated loads of the routes between blocks | schematic |
| kakia_ctrl | rtl/kakia_ctrl.sv | gain and code register with make-before-break gain change and power-down, DVDD | Icarus (d_cosim in func and pd_overlap), routed by ORFS |
| kakia_model | model/kakia.va | behavioural model: offset equation, one pole, noise, supply current, power-down state | OpenVAF in ngspice |

## 2. Offset trim

Offset is trimmed in production by a fixed sequence of five readings of OUT - VREF, taken with the inputs
shorted at half supply. Two readings at gains 2 and 10 at mid codes (A1 32, A3 16) separate the offset
between the input op-amps from the offset of A3, and both codes are set from the nominal steps (156.25 uV
a code at A1's input, 312.5 uV at A3's, which is 62.5 uV at the amplifier input at gain 10). Both DACs
take their reference from dac_ref, a replica of the input pair, so each step at its op-amp's input holds
within 3 % from -40 to 85 C (dac_tc, row dac_step_drift), and the correction set at 27 C holds over
temperature; the op-amps' own offsets still drift. A1's real step
is then measured from two gain-10 readings 8 codes apart, taken toward mid-range, and A1's code is set once
more so that it cancels the whole gain-10 reading, A3's residual included. A fifth reading verifies the
result. The sequence never searches, so the test time is fixed, and it stops without setting a code when a
reading is missing, not a number or more than 1.5 V from VREF, or when the measured step is not positive or
more than a factor of 2 from nominal. `python3 -m trim.bench offset` runs it on the transistors under the
sign-off command; tests/test_trim.py runs it against a fake part. Each reading is a DC operating point of
the whole macro. Newton starts from rough values of the nodes that it cannot find from zero
(benches/nodeset.inc, with levels that follow process and temperature from benches/levels.inc), solves
the point three times in one run, each time from the solution before, and keeps the reading only when
the last two agree within 1 uV at OUT; otherwise the point is solved from zero, and a reading that still
moves stops the procedure. A reading whose point only ngspice's transient
fallback reaches is taken from the end of a 4 ms power-up transient with every pin held.

## 3. Layout

The op-amp, drawn once and used as A1, A2 and A3, both trim DACs and their reference are drawn by short
klayout.db scripts with the kit's PCells (`make layout` writes build/gds/; no GDS is committed). Their
pictures, doc/layout_opamp.png, doc/layout_trim_dac6.png, doc/layout_trim_dac5.png and
doc/layout_dac_ref.png, are written from the GDS by doc/layout_png.py (`make pictures`).

- opamp: both halves of the self-cascoded pair split into four segments each, cross-coupled (B A A B over
  A B B A) with dummies at every row end, in one n-well tied to TAIL; the mirror stacks interdigitated with
  dummies; XM6, the mirror and a strip of substrate ties across their middle inside a ring of ties; the
  tail amid the five copies of XM7 in an n-well on AVDD; Cc as one cmim with TRB on the top plate and Rz
  as fifteen straight rppd pieces. The power-down devices sit in two rows mirrored about the cell's axis,
  so that the pair's common centroid stays where it was: the input switches' nMOS and the load ties at
  the bottom of the nMOS ring, the switches' pMOS and the clamps in the AVDD well below XM7, which has a
  tie strip below and above its two rows. 155 x 162 um.
- trim_dac6: the 64 units of the units' diode and the 63 units of the bits in one 16 x 8 array of
  equal 20 um / 10 um devices, each bit's units placed symmetrically about the array's centre (the diode on
  a checkerboard), one filler unit and a ring of dummy units; a row of cascodes (one 0.5 um / 1 um finger a
  unit) in the array's well, the twelve steering switches each under its bit's cascode, and XMN2 as four
  1 um fingers along the bottom edge. 242 x 269 um.
- trim_dac5: the same scheme with an 8 x 8 array (32 diode units, 31 bit units and one filler) in a ring
  of dummies. 242 x 167 um.
- dac_ref: the replica pair drawn as the op-amp draws its pair, in cross-coupled segments with dummies in
  one n-well on its tail; the tail and the resistor's current copy side by side with dummies; the rppd
  resistor as four straight pieces; the difference mirror and the four 1 um fingers of the reference
  diode upright in one ring of substrate ties. 92 x 91 um.

Each drawn cell has its own configuration of kind analog (signoff/opamp.toml, signoff/trim_dac6.toml,
signoff/trim_dac5.toml, signoff/dac_ref.toml): the kit's KLayout DRC deck, LVS by Magic and netgen, and
one row simulated on the extracted cell alone (dac_ref's is the step's drift over temperature). Every
bench of the whole amplifier in signoff/kakia.toml simulates all four extracted netlists. The project's
own measurement of LU.b and of the wide-metal spacing, layout/rules.py, runs on every GDS file as the
rules bench. The two DAC scripts share layout/dac_draw.py (layers, rectangles, vias, pins, PCell
placement); layout/opamp.py and layout/dac_ref.py still repeat such primitives, which the drawing of the
whole macro is to gather.

## 4. Power-down

PD high powers the macro down. ls_pd reads powered down while DVDD is absent, whatever the pin held, and
pd_seq orders the switch drives at AVDD level, each phase waiting for the previous drive to come within a
threshold of its rail: entering, bias off (VBP to AVDD, the IBIAS diode cut and the pin tied to AVSS, the
load and DAC reference nodes tied to rails), then the input switches and the gain taps open, then the
clamps take both pair gates, the pair's inner nodes and the tail (with the pair's n-well) to AVDD;
leaving, the clamps release, the switches close, then the bias returns. Each trim DAC's gate line, at AVDD
while powered down, is brought back by an assist (dac_wake) that pulls it down by 50 times the shortfall
of a cascoded replica of its units against a quarter of the reference, taken from the reference diode.
The comparison stays on while awake; the pull-down is let through for 300 to 400 us after the bias
returns.
While the clamps are on, FB1 and FB2, which every open tap and input switch would leave floating, are
tied by a transmission gate each to INN and INP, their op-amps' other inputs.

Five benches hold the mode. pd holds the macro powered down and prints the AVDD current with the bias
source on and off, each pair's gate difference and the largest |Vsg| of its devices with the bridge
pins at AVSS, half supply, AVDD and split, and how far each FB lies from its pin. pd_overlap takes the switch drives through a reset with the
clock stopped, a power-down cycle and DVDD lost in 1 us and in 1 ms, with kakia_ctrl in Icarus, and
prints the time with a series switch and its clamp both conducting and with an op-amp biased while its
loop is not fully closed. wake (power/wake.py) finds the largest-offset draw of ten and wakes it at gain 10
with the codes at both ends, printing the time from PD's fall to OUT within 1 mV of its final value.
pdseq runs the shifter and the sequencer alone. kick wakes the macro with the bridge at half supply
through 1 kOhm and prints the charge into INP and INN in the 50 us after PD falls. func wakes the macro after reset without a load and takes
it through one power-down cycle between two gains.

## 5. Control logic and model

kakia_ctrl stores the gain and both codes together on a load strobe and resets to gain 2 and mid codes. A
gain change closes the new tap, keeps both closed for one clock and then opens the old one. Its power-down
output pd follows its own input pd_in on every clock and touches neither gain nor codes, so a wake-up is
no load; reset sets it at once, with or without a clock. Gain and codes live in DVDD flip-flops and are
lost with DVDD, so after DVDD returns the order is reset, load gain and codes, then wake. Its
self-checking Icarus testbench (tb/) compares it with a reference model over every gain pair, the code
edges, wake-ups against other input values, power-down changes around the overlap and resets with the
clock running and stopped, and checks that no output is X or Z after reset (the logic bench). flow/run.py
takes it through the kit's stock OpenROAD flow on ihp-sg13g2 at a 20 MHz clock and times the routed result
at the slow and fast Liberty corners with a 5 % derate (the flow bench). In the func bench the macro's
gain and code pins are driven by kakia_ctrl itself, running in Icarus through ngspice's d_cosim, and the
time with no tap closed at the switches is measured at every corner.

kakia_model follows the offset equation of section 2 with one pole, white and 1/f input noise and the
supply current. The model_params bench takes its parameters from block runs at each corner, and the
model bench compares it with the transistors at the codes that the trim procedure sets on each sample.
`make yield` runs the unchanged trim procedure on the model over 10,000 mismatch draws a corner and
writes doc/yield.md. The datasheet gives both in full.

## 6. Results

The table gives each row of the specification and of the design review with its worst figure over the
corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs
passives), and ten fixed mismatch seeds where a row has them. Every figure comes from `signoff run` inside
`.ci/run` on a clean clone of commit 9f4fa59, 2026-12-27. Its whole-amplifier configuration ended SIGNOFF
FAIL on three items that later commits mend: the model's block runs at tt reached two operating points by
gmin stepping (rows model_params_newton and model_newton; the model's loop block now starts Newton at the
DACs' levels, fbdadc7), and A3's planted DAC fault did not build, its layout script clashing with another
fault's over a file the kit's PCell library writes in the temporary folder (04092f9). Every other row is
met, and the two goals open are listed in signoff/pending; the other five configurations ended SIGNOFF
PASS. Source "extracted core" means the whole amplifier with A1, A2, A3, both trim DACs and their reference
extracted from their layouts and the other cells as schematics; "extracted cell" means the drawn cell
alone. The datasheet, doc/datasheet.md, gives the least, typical and greatest figure of the same run. The
later clean-clone run of commit cbee308, whose cell netlists differ from 9f4fa59's only in comments,
printed the same worst figure for every row it finished, with model_params_newton and model_newton at 0 and
all seven planted faults caught. It ended SIGNOFF FAIL on time-outs alone: func at slow_cold and the wake
command at tt ran past the sign-off command's 30 minutes, so function, gain_change_taps, func_newton, wake
and wake_newton have no figure from it, and the table keeps those of 9f4fa59.

| row | limit | worst | where | source |
|---|---|---|---|---|
| supply_current | ≤ 12 uA | 9.98 uA | tt | extracted core |
| offset_trimmed | ±200 uV | +85.1 uV | slow_cold, sample 10 | extracted core |
| offset_untrimmed (printed) | none | +794 uV | fast_hot, sample 3 | extracted core |
| gain_error | ±0.5 % | +0.306 % | slow_cold, sample 7 | extracted core |
| bandwidth | ≥ 20 kHz | 28.8 kHz | slow_cold | extracted core |
| cmrr | ≥ 66 dB | 73.9 dB | fast_hot, sample 4 | extracted core |
| noise at 1 kHz | ≤ 200 nV/rtHz | 185.3 nV/rtHz | fast_hot, code ends | extracted core |
| phase_margin_a1 | ≥ 55 deg | 80.6 deg | fast_hot | extracted core |
| phase_margin_a2 | ≥ 55 deg | 83.2 deg | fast_hot | extracted core |
| phase_margin_a3 | ≥ 55 deg | 61.1 deg | fast_hot | extracted core |
| offset_drift (stretch), goal ±150 uV | ±300 uV | -172.1 uV (met at every sample; goal missed) | tt, sample 6 | extracted core |
| offset_drift_slope (printed) | none | +1.66 uV/C | fast_hot, sample 6 | extracted core |
| function_typical, function | ±1 % | 0.0181 % | fast_hot | extracted core, gain pins from kakia_ctrl |
| model_agreement | ≤ 40 uV | 4.6 uV | tt, sample 2 | model against extracted core |
| logic_bench, logic_reset | 0, 0 | 0, 0 |  | RTL in Icarus |
| logic_setup, logic_hold | ≥ 0 ns | 28.3 ns, 0.105 ns | slow and fast, 5 % derate | routed logic |
| logic_route | 0 | 0 |  | routed logic |
| gain_change_taps (own) | 0 ns | 0 ns | every corner | extracted core, kakia_ctrl |
| a3_step (own) | 156 to 469 uV | 289.1 to 344.4 uV | fast_hot, slow_cold | extracted core blocks |
| dac_step_drift (own) | ±5 % | +2.83 % | fast_hot, sample 2 | extracted core |
| dac_dnl (own) | ≤ 0.3 step | 0.101 step | slow_cold, sample 8 | extracted core |
| opamp_gain (own) | ≥ 100 dB | 102.8 dB | fast_hot | extracted core |
| level_shifter (own) | 0 errors | 0 | every corner | schematic cell |
| gain_error_cm_low, _high (own) | ±0.5 % | +0.306 % | tt and slow_cold, sample 7 | extracted core |
| rhigh_noise (own) | ≥ 40 nV/rtHz | 56.9 nV/rtHz | fast_hot | extracted core |
| ac, noise, pm conditions (own, 9 rows) | gain ≤ 0.1 dB, 0 latches, 0 fallbacks | 0.0014 dB, 0, 0 | every corner | extracted core |
| \*_newton (own, one a bench, 21 rows) | 0 points by gmin stepping | 0, but 2 in model_params and model at tt (mended in fbdadc7) | every corner and sample | extracted core and cells |
| pdseq_order, pdseq_overlap (own) | 0, 0 ns | 0, 0 ns | every corner | schematic cells |
| pd_current (own) | ≤ 20 nA at tt | 0.235 nA | tt | extracted core |
| pd_current_corners (printed) | none | 6.28 nA | fast_hot | extracted core |
| pd_clamp_gates, pd_clamp_vsg (own) | ≤ 1 mV, ≤ 50 mV | 0.000 mV, 0.016 mV | fast_hot | extracted core |
| pd_fb_tie (own) | ≤ 1 mV | 0.0075 mV | slow_cold | extracted core |
| pd_overlap, pd_states (own) | 0 ns, 0 | 0 ns, 0 | every corner | extracted core, kakia_ctrl |
| wake (own) | ≤ 200 us, goal 100 us | 148.4 us, goal missed | tt | extracted core |
| kick_charge (printed) | none | 0.648 pC a pin | slow_cold | extracted core |
| kick_differential (printed) | none | -0.0026 pC | tt, sample 6 | extracted core |
| bandwidth_hot_wcs (own) | ≥ 20 kHz | 22.7 kHz | slow_hot | extracted core |
| layout_lub, layout_wide_metal (own) | 0 | 0, 0 | every drawn cell | drawn GDS |
| opamp_gain_rest (own) | ≥ 100 dB | 110.0 dB | fast_hot | extracted cell |
| dac_dnl_drawn, dac5_dnl_drawn (own) | ≤ 0.3 step | 0.101, 0.110 step | slow_cold | extracted cell |
| dac_step_drift_drawn (own) | ±5 % | within 1.8 % | every corner | extracted dac_ref |
| DRC, LVS of opamp, trim_dac6, trim_dac5 and dac_ref | 0 errors, match | 0, match |  | drawn GDS |

Six of the seven planted faults of signoff/kakia.toml were caught in that run (a moved gain-10 tap, by
ac's gain check; gain 10 stuck low in the ac run; the op-amp's middle tie strip dropped; the DAC
reference's gate-step resistor drawn in rhigh, by dac_step_drift; a gain change that breaks before it
makes; and the sequencer connecting the inputs before the clamps have released, by pdseq), and the
op-amp's swapped pair finger in its own configuration. The seventh, A3's DAC mirrored at twice its ratio
(now drawn as eight fingers in place of four), did not build there, as said above. Every figure not met
and every part not yet built is listed in signoff/pending, which CI prints. The crossings of the ranges
are in doc/crossings.md (outside CI, on the extracted core); dac_tc ran there on this design (commit
4e63faa), the other benches on earlier commits (4f647e6 and others named there), before the new
reference. The trim steps hold within 2.96 % over temperature at every
crossing. The wake-up's largest-offset draw woke at codes 0/0 in 84.8 to 140.2 us at the five crossings
(commit fbdadc7, 262 to 280 us before at the hot ones); its runs at codes 63/31 there did not finish
within the sign-off command's 30 minutes on a machine shared with CI, and crossing_wake_hot stays open.
On the earlier runs the worst bandwidth is 22.9 kHz (slow_hot), the worst noise 190 nV/rtHz (slow_hot) and the worst phase margins A3's 60.6 degrees (ff,
3.0 V, 85 C, bcs) and A2's 68.0 degrees (fast_cold); the trim set codes on both draws at every crossing.
`make yield` (doc/yield.md) trims 10,000 draws a corner on the model; its run predates the new
reference and was not repeated.

## 7. Commands

| command | what it does |
|---|---|
| `make` | draws the layouts, then runs every bench of the whole amplifier at tt and prints its rows |
| `make layout` | writes build/gds/opamp.gds, trim_dac6.gds, trim_dac5.gds and dac_ref.gds from layout/ |
| `make pictures` | writes the four layout pictures in doc/ from the GDS |
| `make test` | the tests (pytest), the generated-netlist check, the layouts and `signoff run` on every configuration in signoff/, whole |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the ranges, into doc/crossings.md |
| `make logic`, `make flow` | the control logic's testbench; its ORFS flow and timing |
| `make cosim` | compiles kakia_ctrl for d_cosim (build/logic/kakia_ctrl_cosim.vvp), which func needs |
| `make model` | compiles model/kakia.va with OpenVAF into build/model/kakia.osdi |
| `make yield` | outside CI: the trim on the model over mismatch draws, into doc/yield.md |
| `make curves RUN=...` | outside CI (needs matplotlib): the datasheet's curves from the decks in doc/curves/, the last sign-off run and the yield |
| `make characteristics RUN=...` | outside CI: the datasheet's characteristics table from the last sign-off runs |

CI is `.ci/run`, which installs what it uses and calls `make test`. Its clean-clone run of commit 9f4fa59,
with an empty HOME and 8 cores, took 81.1 minutes: 65.5 for the whole-amplifier configuration's rows, 12.3
for its planted faults and 3.3 for the rest. Two other runs of the project shared the machine for some 20
of those minutes (a model run of 10 minutes on 3 cores and the crossings on 5), so the figure is high by an
unknown share. Before both trim DACs and their reference were extracted, the same CI took 31.0 to 39.4
minutes in three runs (060ce83, 59d21da, 800ea61; doc/failures.md, item 42). The specification's aim is 30,
and ci_time stays in signoff/pending. The extracted DACs add their unit and cascode fingers and their
wiring to every simulation of the whole macro, and its transients grew most: func, pd_overlap, wake and
kick took 17 to 29 minutes each in that run (transients of 1.7 and 2 ms with kakia_ctrl in Icarus, two
1.5 ms wake-ups after ten offset readings, and 13 wake-ups, at three corners). The planted faults run in
parallel after the rows; the resistor fault's 30 dac_tc runs on one core each set their time. The
clean-clone run of commit cbee308, with an empty HOME, 8 cores and no other run on the machine, took 147.3
minutes (133.3 for the rows, 10.9 for the faults) and failed: func took 27 minutes at tt and at fast_hot
and ran past the sign-off command's 30-minute time-out at slow_cold, and the wake command ran past it at
tt after codes 0/0.

Every operating point of the benches is reached by Newton from the starting point of
benches/nodeset.inc and benches/levels.inc. Each bench prints how many of its points needed gmin
stepping (op_stepped), source stepping (op_source) or the transient fallback (op_fallback), and the row
named after it with _newton holds op_stepped at zero over the bench's corners and samples. The totals of
the run of 9f4fa59 follow; the model's block runs took their points by gmin stepping there, before
the loop block had starting values for the DACs and their reference (fbdadc7).

| bench | runs | op_stepped | op_source | op_fallback |
|---|---|---|---|---|
| iq | 1 | 0 | 0 | 0 |
| func | 3 | 0 | 0 | 0 |
| ac | 3 | 0 | 0 | 0 |
| noise | 3 | 0 | 0 | 0 |
| pm | 3 | 0 | 0 | 0 |
| trim | 30 | 0 | 0 | 0 |
| gainerr | 30 | 0 | 0 | 0 |
| cmrr | 30 | 0 | 0 | 0 |
| drift | 30 | 0 | 0 | 0 |
| model_params | 3 | 3 | 0 | 0 |
| model | 10 | 11 | 0 | 0 |
| opamp_ol | 3 | 0 | 0 | 0 |
| dac | 30 | 0 | 0 | 0 |
| dac_tc | 30 | 0 | 0 | 0 |
| ls | 3 | 0 | 0 | 0 |
| pdseq | 3 | 0 | 0 | 0 |
| pd | 3 | 0 | 0 | 0 |
| pd_overlap | 3 | 0 | 0 | 0 |
| kick | 13 | 0 | 0 | 0 |
| wake | 3 | 0 | 0 | 0 |
| ac, signoff/kakia_hot.toml | 2 | 0 | 0 | 0 |

## 8. Sign-off

The project needs the sign-off command `signoff` (installed on this machine as /usr/local/bin/signoff),
which runs the benches at every corner and sample and holds each figure to the specification's locked
limits in signoff/kakia.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows stand in signoff/pending the run ends with SIGNOFF OPEN. Six configurations are run:

| configuration | kind | what it judges |
|---|---|---|
| signoff/kakia.toml | models | every row of the specification and the project's own rows, on the whole amplifier with the extracted op-amp, trim DACs and reference |
| signoff/opamp.toml | analog | DRC, LVS and extraction of the op-amp; open-loop gain at rest of the extracted cell |
| signoff/trim_dac6.toml | analog | DRC, LVS and extraction of trim_dac6; its worst DNL over ten samples |
| signoff/trim_dac5.toml | analog | DRC, LVS and extraction of trim_dac5; its worst DNL over ten samples |
| signoff/dac_ref.toml | analog | DRC, LVS and extraction of dac_ref; the trim steps' drift over temperature with it extracted |
| signoff/kakia_hot.toml | models | the bandwidth at the two crossings hot with wcs passives, where the first cut missed it |

## 9. Repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, with the reasons for its sizes beside the devices |
| layout/ | the layout scripts of the drawn cells and the LU.b and wide-metal measurement |
| benches/ | ngspice testbenches; rig.sp holds the supplies, bias source and pin drivers, conditions.inc the level-shifter check, nodeset.inc and levels.inc the starting point of every operating point |
| trim/ | the trim procedure, its instruments (ngspice and a fake), the command benches and the count of operating points that Newton alone did not reach (oplog) |
| power/ | the wake-up bench |
| signoff/ | configurations, locked limits and the pending list |
| crossings/ | the configuration and script of the crossing runs, outside CI |
| tests/ | pytest tests, their cases and the planted faults |
| rtl/, tb/, flow/ | the control logic, its testbench and d_cosim wrapper, and its ORFS flow script |
| model/ | the Verilog-A model, its block runs, its instrument for the trim procedure, the agreement bench and the yield |
| doc/ | datasheet, design review, design failures, crossing figures, yield, curves and layout pictures, with the scripts that write them |
