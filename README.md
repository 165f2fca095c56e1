# KAKIA

KAKIA is a micropower three-op-amp instrumentation amplifier, a hard macro for a microcontroller's
bridge-sensor input on IHP SG13G2. It runs from 3.0 to 3.6 V and -40 to 85 C on about 8.2 uA, with gains
of 2, 4, 7 and 10 set by Kelvin taps on an rhigh string, and its offset is trimmed in production by two
binary current DACs and a fixed five-reading procedure that a tester runs (trim/).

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
```

OUT - VREF = G (INP - INN), G = 280 / (units between the two closed taps).

| cell | file | function |
|---|---|---|
| opamp | cells/opamp.sp | two-stage Miller op-amp, self-cascoded pMOS pair, weak-inversion stage two; A1, A2, A3 |
| gain_string | cells/gain_string.sp | 280 rhigh units with Kelvin taps and 1.0 pF common-mode bypass (written by cells/gain_string.py) |
| diff_res | cells/diff_res.sp | R2a, R3a, R2b, R3b of 2 MOhm as eight units each, Cf3 |
| trim_dac6, trim_dac5 | cells/trim_dac6.sp, cells/trim_dac5.sp | weak-inversion unit DACs steering into A1's and A3's loads |
| bias | cells/bias.sp | pMOS diode on IBIAS giving VBP, with a filter |
| ls_up | cells/ls_up.sp | DVDD to AVDD level shifter, true and complement |
| kakia | cells/kakia.sp | the macro and its core, with estimated wire loads |

## 2. Offset trim

Offset is trimmed in production by a fixed sequence of five readings of OUT - VREF, taken with the inputs
shorted at half supply. Two readings at gains 2 and 10 at mid codes (A1 32, A3 16) separate the offset
between the input op-amps from the offset of A3, and both codes are set from the nominal steps (156.25 uV
a code at A1's input, 312.5 uV at A3's, which is 62.5 uV at the amplifier input at gain 10). A1's real step
is then measured from two gain-10 readings 8 codes apart, taken toward mid-range, and A1's code is set once
more so that it cancels the whole gain-10 reading, A3's residual included. A fifth reading verifies the
result. The sequence never searches, so the test time is fixed, and it stops without setting a code when a
reading is missing, not a number or more than 1.5 V from VREF, or when the measured step is not positive or
more than a factor of 2 from nominal. `python3 -m trim.bench offset` runs it on the transistors under the
sign-off command; tests/test_trim.py runs it against a fake part.

## 3. Results

The table gives each row of the specification and of the design review with its worst figure over the
corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs
passives), and ten fixed mismatch seeds where a row has them. Every figure comes from `signoff run
signoff/kakia.toml` inside `.ci/run` on a clean clone, 2026-12-25, on the transistor schematic with
estimated wire loads (no layout yet).

| row | limit | worst | where |
|---|---|---|---|
| supply_current | ≤ 12 uA | 8.23 uA | tt |
| offset_trimmed | ±200 uV | -93.0 uV | fast_hot, sample 5 |
| offset_untrimmed (printed) | none | -2892 uV | tt |
| gain_error | ±0.5 % | -0.288 % | fast_hot, sample 6 |
| bandwidth | ≥ 20 kHz | 23.6 kHz | slow_cold |
| cmrr | ≥ 66 dB | 73.2 dB | tt, sample 10 |
| noise at 1 kHz | ≤ 200 nV/rtHz | 175 nV/rtHz | fast_hot |
| phase_margin_a1 | ≥ 55 deg | 65.0 deg | fast_hot |
| phase_margin_a2 | ≥ 55 deg | 69.6 deg | fast_hot |
| phase_margin_a3 | ≥ 55 deg | 61.1 deg | fast_hot |
| offset_drift (stretch) | ±300 uV | 1027 uV, missed | fast_hot, sample 9 |
| function_typical, function | ±1 % | -0.032 % | fast_hot |
| dac_dnl (own) | ≤ 0.3 step | 0.223 step | slow_cold, sample 5 |
| opamp_gain (own) | ≥ 100 dB | 95.8 dB, missed | fast_hot |
| level_shifter (own) | 0 errors | 0 | every corner |
| gain_error_cm_low, _high (own) | ±0.5 % | -0.288 % | fast_hot, sample 6 |
| rhigh_noise (own) | ≥ 40 nV/rtHz | 56.9 nV/rtHz | fast_hot |
| model_agreement, logic rows | | not built | |

Every figure not met and every part not yet built is listed in signoff/pending, which CI prints.

## 4. Commands

| command | what it does |
|---|---|
| `make` | runs every bench of the whole amplifier at tt and prints its rows |
| `make test` | the tests (pytest), the generated-netlist check and `signoff run signoff/kakia.toml`, whole |

CI is `.ci/run`, which installs what it uses and calls `make test`. The last three whole runs took 15 to 18 minutes
on 8 cores.

## 5. Sign-off

The project needs the sign-off command `signoff` (installed on this machine as /usr/local/bin/signoff),
which runs the benches at every corner and sample and holds each figure to the specification's locked
limits in signoff/kakia.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows stand in signoff/pending the run ends with SIGNOFF OPEN.

## 6. Repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, with the reasons for its sizes beside the devices |
| benches/ | ngspice testbenches; rig.sp holds the supplies, bias source and pin drivers |
| trim/ | the trim procedure, its instruments (ngspice and a fake) and the command benches |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted fault |
| doc/ | design review and design failures |
