# KAKIA micropower instrumentation amplifier, IHP SG13G2

## 1. Description

KAKIA is a three-op-amp instrumentation amplifier hard macro for the bridge-sensor input of a
microcontroller on IHP SG13G2. It runs from a single 3.0 to 3.6 V supply between -40 and 85 C and, once
settled, draws less than 10 uA at 3.3 V and 27 C, and more for some hundreds of microseconds after each
power-up and wake-up (section 8). Its gain of 2, 4, 7 or 10 is set by Kelvin taps on one rhigh string, so
no tap switch carries signal current, and its offset is trimmed in production by two binary current DACs
that a fixed five-reading procedure sets. A small control block in the 1.2 V domain loads the gain and
both trim codes together and changes gain without opening the input loops. Between conversions the macro
can be powered down: every input pair is then isolated from its drivers and both of its gates are clamped
to AVDD, so that the pair devices sit at equal bias and age alike through years spent powered down.

Features (worst over three corners and ten mismatch samples on the extracted core, section 5):
- Supply current 9.98 uA at 3.3 V, 27 C once settled, of which 0.5 uA is the bias reference.
- Input offset after trim within +-86 uV, from up to 0.79 mV before, and within +-173 uV from -40 to
  85 C after a trim at 27 C: both trim steps hold within 2.9 % over temperature.
- Gain 2, 4, 7 or 10 from one-hot pins, gain error within +-0.31 % at gain 10.
- Bandwidth of at least 28.8 kHz at gain 10 into 10 pF plus a 2 pF sampling load.
- Input noise of 167 nV/rtHz at 1 kHz, gain 10 (typical), 185 nV/rtHz at most.
- CMRR of at least 73.9 dB at gain 10 over a 0.8 to 1.8 V common mode.
- A Verilog-A model (OpenVAF) that matches the transistors' trimmed offset within 5 uV.
- Power-down at 0.24 nA at tt (6.3 nA of leakage at fast_hot) with every pair device at Vsg = 0,
  entered and left by a self-timed sequence, and a wake-up to 1 mV at OUT in 149 us at most (section 8).

## 2. Block diagram

The macro is drawn below as it is built in cells/kakia.sp.

```
 INN ──► A1(+)   A1OUT ──┬──────────── R2a ──► A3(-) ◄── R3a ── OUT ──► 10 pF ∥ 2 pF sampled at 10 kHz
   A1(-) ◄── FB1 ◄── TG ─┤ gain_string        A3(+) ◄── R3b ── VREF
                         │ 280 rhigh units,   A3(+) ◄── R2b ── A2OUT
                         │ taps ±70 ±35 ±20   A3 ◄══ trim_dac5 ◄══ T3[4:0]
   A2(-) ◄── FB2 ◄── TG ─┤ ±14 from centre    A1 ◄══ trim_dac6 ◄══ T1[5:0]
 INP ──► A2(+)   A2OUT ──┘                    R2 = R3 = 2 MΩ, Cf3 0.5 pF across R3a and R3b
                 CfA 1.0 pF A1OUT→FB1 and A2OUT→FB2
 IBIAS (500 nA pulled out) ──► bias ── VBP ──► every tail, stage-two load and DAC reference
 kakia_ctrl (DVDD) ──► G2 G4 G7 G10, T1, T3 ──► 15 × ls_up ──► tap switches and DAC switches (AVDD)
 kakia_ctrl (DVDD) ──► PD ──► ls_pd ──► pd_seq ──► bias off, input switches, clamps, tap gates, DAC ties
```

The transfer is OUT - VREF = G (INP - INN), with G = 280 / (units between the two closed taps). A3 is a
unity-gain difference amplifier (R3 = R2).

## 3. Pins

The analog macro `kakia` has the pins below; the control block `kakia_ctrl` drives its logic pins.

| pin | type | description |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V; AVSS is the substrate |
| DVDD | supply | 1.08 to 1.32 V, logic levels of the control pins, leakage current only |
| INP, INN | analog input | bridge outputs, common mode 0.8 to 1.8 V, MOS gates |
| VREF | analog input | output reference, half supply, from a source of 1 kOhm or less |
| OUT | analog output | VREF +-1 V into 10 pF plus a 2 pF load sampled at 10 kHz |
| IBIAS | bias | 500 nA pulled out of the pin (a pMOS diode to AVDD inside) |
| G2, G4, G7, G10 | DVDD logic | one-hot gain; two are high only during a gain change |
| T1_5 .. T1_0 | DVDD logic | A1 trim code, binary, mid code 32 |
| T3_4 .. T3_0 | DVDD logic | A3 trim code, binary, mid code 16 |
| PD | DVDD logic | power-down request, high powered down; reads as powered down while DVDD is absent |

The control block `kakia_ctrl` (rtl/kakia_ctrl.sv) has these ports. It runs on DVDD from the
microcontroller's peripheral clock of up to 20 MHz.

| port | direction | description |
|---|---|---|
| clk | input | bus clock, 20 MHz at most |
| rst_n | input | asynchronous reset, active low: gain 2, A1 code 32, A3 code 16, powered down |
| load | input | synchronous strobe: gain_in, t1_in and t3_in are stored together |
| pd_in | input | power-down request, 1 powered down, taken on every rising edge; independent of load |
| gain_in[1:0] | input | 0, 1, 2, 3 select gain 2, 4, 7, 10 |
| t1_in[5:0], t3_in[4:0] | input | A1 and A3 trim codes |
| g2, g4, g7, g10 | output | to the macro's gain pins, from flip-flops |
| t1[5:0], t3[4:0] | output | to T1_5..T1_0 and T3_4..T3_0, from flip-flops |
| pd | output | to the macro's PD pin, from a flip-flop, 1 in reset |

A load takes effect on the next rising edge. The codes change at once. A new gain closes its tap
on that edge beside the old one, and the old tap opens one clock later, so the input loops never open
and two taps are closed for exactly one clock. A load during that clock stores its codes at once and its
gain for the clock after, which starts an overlap of its own. The level shifters switch within 42 ns
at every corner and crossing (ls bench), so the 50 ns overlap at 20 MHz keeps a closed tap at the
switches themselves: at AVDD level the func bench measures 39 to 41 ns of overlap a change and no
instant without a closed tap, at every corner (row gain_change_taps). Reset opens
any other tap as it closes gain 2's and is meant for power-up, before any reading.

pd follows pd_in on every rising edge and changes neither gain nor codes, so a wake-up keeps them and
is no load of whatever gain_in, t1_in and t3_in hold. Reset sets pd to 1 at once, with or without a
clock. The gain and codes live in DVDD flip-flops and are lost with DVDD (for example in the
microcontroller's deep sleep): after DVDD returns the order is reset, load gain and codes, then wake.

## 4. Operating conditions

The macro is specified over the conditions in this table.

| condition | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| IBIAS, pulled out of the pin | | 500 | | nA |
| input common mode | 0.8 | AVDD/2 | 1.8 | V |
| VREF | | AVDD/2 | | V |
| output swing about VREF | -1 | | 1 | V |
| load | | 10 + 2 sampled | | pF |
| bridge source resistance, each arm | | 1 | | kOhm |

Sign-off runs three corners. tt is typical transistors and passives at 3.3 V and 27 C. slow_cold is ss
transistors with wcs passives at 3.0 V and -40 C. fast_hot is ff transistors with bcs passives at 3.6 V and
85 C. DVDD is 1.2 V, 1.08 V and 1.32 V at the three. Ten fixed mismatch samples are drawn where a row has
them. The crossings of the ranges that these corners do not reach are in doc/crossings.md.

## 5. Electrical characteristics

The table holds every row of the specification and the main rows of the design review, with the least,
the typical (tt, median over samples) and the greatest figure over the corners and mismatch samples of
one sign-off run. "Extracted core" means the whole amplifier with A1, A2, A3, both trim DACs and their
reference extracted from their layouts and the other cells as schematics.

<!-- characteristics: begin -->
<!-- written by doc/characteristics.py; do not edit by hand -->
| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| Supply current | AVDD 3.3 V, 27 C, no signal | 9.978 | 9.978 | 9.978 | uA | <= 12 | extracted core |
| Input offset, untrimmed | gain 10, mid codes | -781.3 | -371.6 | 794 | uV | printed only | extracted core |
| Input offset, trimmed | gain 10, trimmed at the corner | -77.97 | 16.55 | 85.14 | uV | +-200 | extracted core |
| Input offset over temperature | trimmed at 27 C, read at -40 and 85 C | -172.1 | 46.69 | 141.5 | uV | +-300 (stretch) | extracted core |
| Input offset drift | trimmed at 27 C, steeper end of the range | -0.9 | 0.2795 | 1.663 | uV/C | printed only | extracted core |
| Gain error | gain 10, VREF +-1 V, trimmed codes | -0.153 | 0.0305 | 0.306 | % | +-0.5 | extracted core |
| Gain error | as above, common mode 0.8 V | -0.151 | 0.031 | 0.306 | % | +-0.5 | extracted core |
| Gain error | as above, common mode 1.8 V | -0.153 | 0.03 | 0.306 | % | +-0.5 | extracted core |
| Gain error, sampled output | gains 2, 4, 7, 10, worst | 0.008955 | 0.01264 | 0.01805 | % | +-1 | extracted core |
| Bandwidth, -3 dB | gain 10, 10 pF + 2 pF | 28.8 | 30.1 | 31.1 | kHz | >= 20 | extracted core |
| Bandwidth, -3 dB | gain 10, 85 C, 3.0 V, wcs passives | 22.7 |  | 23.31 | kHz | >= 20 | extracted core |
| CMRR, DC | gain 10, common mode 0.8 to 1.8 V | 73.94 | 81.97 | 113.3 | dB | >= 66 | extracted core |
| Input noise density | 1 kHz, gain 10, .noise | 144 | 167.2 | 185.3 | nV/rtHz | <= 200 | extracted core |
| Phase margin A1 | worst of four gains | 80.61 | 98.16 | 120.1 | deg | >= 55 | extracted core |
| Phase margin A2 | worst of four gains | 83.22 | 99.72 | 120.3 | deg | >= 55 | extracted core |
| Phase margin A3 | sampler connected, bridge 0.8 to 1.8 V | 61.11 | 78.12 | 90.19 | deg | >= 55 | extracted core |
| Op-amp open-loop gain | into A1's load, both swing ends | 102.8 | 114.1 | 119.8 | dB | >= 100 | extracted core |
| A1 trim DAC DNL | 64 codes, every sample | 0.01113 | 0.04545 | 0.1013 | step | <= 0.3 | extracted core |
| Trim step over temperature | A1's and A3's, -40 and 85 C against 27 C | 0.5182 | 0.8982 | 2.826 | % | +-5 | extracted core |
| Model offset agreement | gain 10, equal corner, sample and codes | 0.133 | 3.087 | 4.572 | uV | <= 40 | model and extracted core |
| A3 trim step at A3's input | nominal blocks | 289.1 | 316.1 | 344.4 | uV | >= 156.25, <= 468.75 | extracted core |
| Time with no gain tap closed | three gain changes by kakia_ctrl | 0 | 0 | 0 | ns | <= 0 | extracted core and RTL |
| Supply current, powered down | AVDD, bias source on and off | 0.1523 | 0.2352 | 6.28 | nA | printed only | extracted core |
| Pair gate difference, powered down | bridge pins at AVSS, AVDD, split | 0 | 0 | 0 | mV | <= 1 | extracted core |
| Pair device Vsg, powered down | the same four cases | 0 | 0 | 0.016 | mV | <= 50 | extracted core |
| FB to its tie's pin, powered down | the same four cases | 0.003933 | 0.004322 | 0.007509 | mV | <= 1 | extracted core |
| Switch and clamp overlap | PD, reset, DVDD lost in 1 us and 1 ms | 0 | 0 | 0 | ns | <= 0 | extracted core and RTL |
| Wake-up to 1 mV at OUT | gain 10, code ends, largest-offset sample | 127.5 | 148.4 | 148.4 | us | <= 200 | extracted core |
| Wake-up charge through a bridge pin | bridge at half supply, 50 us after PD falls | 0.4676 | 0.5599 | 0.6481 | pC | printed only | extracted core |
| Wake-up charge, INP less INN | the same, ten mismatch samples at tt | -0.002648 | 5.028e-05 | 0.0006516 | pC | printed only | extracted core |
| Control logic testbench failures | every gain pair, code edges | 0 | 0 | 0 |  | <= 0 | RTL, Icarus |
| Outputs X or Z after reset | Icarus | 0 | 0 | 0 |  | <= 0 | RTL, Icarus |
| Control logic setup slack | routed, slow and fast, 5 % derate | 28.29 | 28.29 | 28.29 | ns | >= 0 | routed logic |
| Control logic hold slack | routed, slow and fast, 5 % derate | 0.1048 | 0.1048 | 0.1048 | ns | >= 0 | routed logic |
| Control logic violations | routing, DRC and antenna | 0 | 0 | 0 |  | <= 0 | routed logic |

Run: signoff run inside .ci/run on a clean clone of commit 9f4fa59, 2026-12-27 (extracted core; routed logic for the flow rows).
<!-- characteristics: end -->

## 6. Typical curves

The curves are written by doc/curves.py (`make curves`). The gain, noise and step curves come from the
decks in doc/curves/ at tt on the extracted core, run on commit c23cace (the design of commit 04092f9);
the offset curve from the trim rows of the sign-off run named in section 5; the yield curve from the
`make yield` run named in doc/yield.md, which is older than the new trim reference and was not repeated.

Gain against frequency at the four settings, into 10 pF plus the 2 pF sampling capacitor:

![gain](curve_gain.png)

Input-referred noise density at gain 10 and mid codes:

![noise](curve_noise.png)

A +-1 V output step at gain 10, with the 2 pF capacitor connected for 20 us every 100 us and emptied
in between, as an ADC's sampler does:

![step](curve_step.png)

Input offset at gain 10 before and after the trim procedure, per corner and mismatch sample:

![offset](curve_offset.png)

Trimmed offset over the model's mismatch draws at each corner (doc/yield.md):

![yield](curve_yield.png)

The drawn op-amp (155 x 162 um), used as A1, A2 and A3, A1's and A3's trim DACs (242 x 269 and 242 x
167 um) and their reference (92 x 91 um):

![opamp](layout_opamp.png)
![trim_dac6](layout_trim_dac6.png)
![trim_dac5](layout_trim_dac5.png)
![dac_ref](layout_dac_ref.png)

## 7. Offset trim

With the inputs shorted the output offset is

    OUT - VREF = -(R3/R2)(1 + 2 R1/R_GAIN)(vOS2 - vOS1) - (1 + R3/R2) vOS3

which with R3 = R2 is r(G) = -G d - 2 v3, where d = vOS2 - vOS1. A1's DAC moves d by 156.25 uV a code
(nominal) and A3's DAC moves v3 by 312.5 uV a code, which is 62.5 uV at the amplifier input at gain 10.
The procedure is a fixed sequence of five readings of OUT - VREF, never a search, so the test time is
fixed. The tester shorts INP and INN at half supply, holds VREF at half supply and runs these steps.

| step | gain | A1 code | A3 code | reading | use |
|---|---|---|---|---|---|
| 1 | 2 | 32 | 16 | r2 | with r10: d = (r2 - r10)/8, v3 = -(r2 + 2d)/2 |
| 2 | 10 | 32 | 16 | r10 | untrimmed offset r10/10; both codes set from the nominal steps |
| 3 | 10 | c1 | c3 | r_a | |
| 4 | 10 | c1 +-8, toward mid-range | c3 | r_b | A1's real step s1 = (r_b - r_a)/(-10 x probe); c1 set once more to null r_b |
| 5 | 10 | final c1 | c3 | r_v | trimmed offset r_v/10 |

The procedure stops without setting a code when a reading is missing, not a number or more than 1.5 V
from VREF, or when the measured step is not positive or more than a factor of 2 from nominal. The trim/
package holds it (trim/procedure.py) with its instruments: the transistors through ngspice, the model, and
a fake part for the tests. Each reading is a DC value of OUT, so the test time is five settlings and
five conversions of the tester; the settling after a code change was not simulated.

Both DACs take their reference from dac_ref, a quarter-size replica of the input pair (the same devices
at the same current density) with 19 mV across its gates, made by a copy of IBIAS in 150 kOhm of rppd.
Its differential current is gm times that voltage, so each step at its op-amp's input is the voltage
times a fixed ratio of transconductances, and holds over temperature to rppd's +170 ppm/K and the
replica's curvature. The DACs' units are cascoded, so that their drains leak nothing at 85 C. The dac_tc
bench runs each op-amp as a follower with its DAC at both code ends at -40, 27 and 85 C: each step stays
within 2.83 % of its 27 C value over ten draws at each corner's process (row dac_step_drift, +-5 %), and
within 2.96 % at the five crossings (doc/crossings.md). The steps still follow the rppd corner and the
replica's mismatch from part to part, which the procedure measures (A1) or tolerates (A3, 0.5 to 1.5
times nominal).

After a trim at 27 C the offset at -40 and 85 C stays within 172.1 uV (the stretch row, +-300 uV, is
met at every sample), and it moves by at most 1.66 uV/C. What remains is the drift of the op-amps' own
offsets: on the worst draw A2's offset less A1's moves from 124 to 243 to 317 uV over -40, 27 and 85 C
while A1's step stays within 1 % (doc/failures.md, item 47). A trim at one temperature cannot follow it,
and the goal of +-150 uV stays open (section 12).

## 8. Power-down

PD high powers the macro down. Its shifter (ls_pd) reads powered down whenever DVDD is absent, whatever
PD held, and drives a self-timed sequencer at AVDD level (pd_seq). The sequencer orders three drives, and
each phase starts only once the previous drive has come within a threshold of its rail.

| phase | entering power-down | leaving power-down |
|---|---|---|
| 1 | bias off: VBP to AVDD, the IBIAS diode cut from the pin and the pin tied to AVSS, TRA and TRB of each op-amp and the DAC references tied to their rails | clamps released |
| 2 | input switches open: transmission gates in series with every pair gate, and the gain taps | input switches closed and the gain taps with them |
| 3 | clamps on: both pair gates, the pair's inner nodes and the tail, which carries the pair's n-well, to AVDD | bias on |

So a series switch and the clamp of its gate never conduct together, a bridge pin is never tied to AVDD,
and no op-amp is biased while its loop is open. Powered down, the op-amp outputs are released and the
string and the difference resistors hold them, and OUT, at VREF through about 10 MOhm. No resistor
carries current, whatever VREF is.

On waking, each trim DAC's gate line, which sits at AVDD while powered down, must come back to within
0.7 mV of its level, which on the reference's own 28 nA took about 1 ms. An assist in each DAC (dac_wake)
compares a cascoded replica of the units with a quarter of the reference, taken from the reference diode,
and pulls the line down by 50 times the replica's shortfall. The comparison stays on while awake, and the
pull-down is let through for 300 to 400 us after the bias returns. The window closes slowly: as it does,
each assist's window inverter and then the gate after it conduct from AVDD to AVSS, and for some hundreds
of microseconds after each wake-up and power-up the AVDD current stays above the supply current of
section 5. While the clamps are on, FB1 and FB2, which every open tap and input switch would leave
floating, are tied by a transmission gate each to INN and INP, their op-amps' other inputs, so that the
feedback nodes wake at their level.

At each wake-up the pair gates fall from AVDD to the input level as the input switches close, and the
charge that this takes flows through the bridge pins. A bridge with an RC filter at the pins sees it as
a step that decays with the filter; the part that differs between INP and INN is what reaches the
output. The kick bench wakes the macro at gain 10 with both pins at half supply through 1 kOhm and
integrates the current into each pin over the 50 us after PD falls. The charge flows out of each pin
into the bridge, about 0.56 pC at tt; on a filter capacitor C at the pins it makes a common-mode step of
Q/C (5.6 uV on 100 nF) and a differential step of at most 2.6 fC/C (26 nV on 100 nF), which the filter's
own time constant then carries away.

The figures below come from the sign-off run named in section 5, on the extracted core.

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| AVDD current, powered down | bias source on and off | 0.152 | 0.235 | 6.28 | nA |
| pair gate difference, powered down | bridge pins at AVSS, half supply, AVDD and split | | | 0.001 | mV |
| pair device Vsg, powered down | the same four cases | | | 0.016 | mV |
| switch and clamp overlap | PD cycle, reset with the clock stopped, DVDD lost in 1 us and 1 ms | | | 0 | ns |
| wake-up to 1 mV at OUT | gain 10, codes 0/0 and 63/31, largest-offset sample of ten | 127.5 | 148.4 | 148.4 | us |
| FB1, FB2 from their pins, powered down | bridge pins at AVSS, half supply, AVDD and split | | | 0.0075 | mV |
| charge out of a bridge pin at wake-up | gain 10, mid codes, pins at half supply through 1 kOhm, nominal | 0.468 | 0.560 | 0.648 | pC |
| charge into INP less INN at wake-up | as above, ten mismatch samples, tt | -0.0026 | 0.0001 | 0.0007 | pC |
| peak current through a bridge pin at wake-up | as above, nominal | | 74.8 | 76.9 | uA |

The power-down current is held to 20 nA at tt (goal 6 nA) and printed at the other corners, where it is
leakage; the wake-up is held to 200 us (goal 100 us). The gain and codes live in kakia_ctrl's DVDD
flip-flops and are lost with DVDD, for example in the microcontroller's deep sleep, while the macro
itself powers down safely. After DVDD returns the order is reset, load gain and codes, then wake.

## 9. Behavioural model

model/kakia.va is a Verilog-A model of the macro, module `kakia_model`, compiled by OpenVAF
(`make model`) for ngspice. It has the macro's analog pins (AVDD, AVSS, INP, INN, VREF, OUT, IBIAS) and
PD, and takes the gain setting and both codes as parameters. Its output follows the offset equation of
section 7:

    OUT - VREF = G (INP - INN + vn) - G (vOS12 + S1(c1)) - (1 + R3/R2)(vOS3 + S3(c3))

through one pole at gbw/G and an output resistance, where S1 and S3 sum each DAC's bit weights from its
mid code and vn is white input noise with a 1/f corner. It draws iq from AVDD. With PD above half of
DVDD it draws iq_pd, lets go of the bias pin and holds OUT at VREF through rpd; the wake-up itself is
not modelled. The model is continuous-time only, because OpenVAF is.

The parameters in this table come from block runs at each corner (`model_params`, which runs the
op-amp open loop, the string and difference resistors, the three op-amps with both DACs in their
loops at gain 10, and the whole macro held powered down for iq_pd and rpd).

<!-- model parameters: begin -->
<!-- written by doc/characteristics.py; do not edit by hand -->
| parameter | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| closed-loop gain, setting 2 | 1.99997 | 1.99997 | 1.99996 |  |
| closed-loop gain, setting 10 | 9.99973 | 9.99978 | 9.99955 |  |
| A1 step a code at A1's input | 158.1 | 172.2 | 144.9 | uV |
| A3 step a code at A3's input | 316.1 | 344.4 | 289.1 | uV |
| op-amp open-loop gain | 116.2 | 120.6 | 109.8 | dB |
| op-amp gain-bandwidth | 394.9 | 445.8 | 368.7 | kHz |
| white input noise | 133.1 | 113.1 | 151.4 | nV/rtHz |
| 1/f corner of the input noise | 358.5 | 370.9 | 332.6 | Hz |
| AVDD current beside IBIAS | 9.447 | 9.463 | 9.444 | uA |
| output resistance | 2.462 | 1.994 | 3.663 | Ohm |
| AVDD current, powered down | 0.2203 | 0.1333 | 6.256 | nA |
| OUT to VREF, powered down | 11.86 | 17.95 | 7.084 | MOhm |

Run: signoff run inside .ci/run on a clean clone of commit 9f4fa59, 2026-12-27 (extracted core; routed logic for the flow rows), nominal block runs (no mismatch).
<!-- model parameters: end -->

The model_agreement row compares the model with the transistors at equal corner, sample and codes:
the trim procedure runs on the extracted core, the model takes that sample's offsets from the two
mid-code readings as a tester does and its other parameters from the blocks under the same mismatch
draw, and the two outputs at gain 10 are compared at the codes that the procedure set. `make yield`
runs the unchanged trim procedure on the model over 10,000 mismatch draws a corner with the sigmas of
30 block runs under mismatch; doc/yield.md holds the result.


## 10. Application

The bridge connects to INP and INN directly; its arms of about 1 kOhm are the source resistance that the
bandwidth and noise figures assume. VREF sets the output's zero and must come from a source of 1 kOhm or
less, because it feeds R3b; a buffered half-supply divider or the ADC's own mid-scale reference will do.
At no signal VREF equals the bridge's common mode and no resistor carries current, which is how the supply
current is specified. IBIAS takes 500 nA pulled out of the pin by the microcontroller's bias block; the
current sets every op-amp's bias and the DAC steps, so its tolerance scales bandwidth and step size. The
output drives 10 pF plus an ADC's 2 pF sampling capacitor, which the func bench connects for 20 us every
100 us after emptying it; the sampled output settles to 1 mV within the window at every corner (func,
figure settle_worst_us).

The gain and both codes are written through kakia_ctrl: the codes found by the trim procedure are stored by
the microcontroller (for example in its flash) and loaded together with the gain after every reset. A gain
change never leaves the input loops without a closed tap, which the func bench measures at the switches
at every corner (row gain_change_taps).

## 11. Layout

A1, A2 and A3 are one drawn op-amp cell, and both trim DACs and their reference are drawn. The op-amp's
pair is split into cross-coupled segments with dummies in its own n-well, its mirror is interdigitated,
and a strip of substrate ties crosses the middle of its nMOS block. The power-down devices sit in two
rows beside the pair, mirrored about the cell's axis so that the pair's common centroid stays where it
was: the input switches' nMOS and the load ties below the mirror, and the switches' pMOS and the clamps
in the AVDD well below XM7. Each DAC is a common-centroid array of equal units (16 x 8 for A1's, 8 x 8
for A3's) with a ring of dummies, the units' diode on the checkerboard, and a row of cascodes, the
steering switches and the 1 um fingers of the reference mirror below it. The reference draws its replica
pair as the op-amp draws its pair. The cells are clean in the kit's DRC and match their schematics in
LVS, and every figure marked "extracted core" in section 5 simulates their extracted netlists. The sizes
follow.

| cell | size |
|---|---|
| opamp (A1, A2, A3) | 155 x 162 um |
| trim_dac6 | 242 x 269 um |
| trim_dac5 | 242 x 167 um |
| dac_ref | 92 x 91 um |

The top level, the string, the difference resistors, the bias, the level shifters, the power-down
shifter and sequencer, the tap gates and the DAC wake-up assists are not drawn yet; the routes between
blocks carry estimated wire loads.

## 12. Not built yet and figures not met

Every figure not met and every part not built stays in signoff/pending, which CI prints; the list at the
run of section 5 follows.

<!-- pending: begin -->
<!-- written by doc/characteristics.py; do not edit by hand -->
| item | reason |
|---|---|
| model_every_gain | bandwidth and noise at every gain, swing, slew and output impedance in the model, with rows against the transistors (design review DR28), are not built yet |
| kakia:goals:spec.wake | goal of 100 us for the wake-up missed: 148.4 us at tt, 130.1 us at slow_cold, 127.5 us at fast_hot (wake, extracted core, CI run of commit 9f4fa59), row wake of 200 us met; with the new reference the assist takes its share from the reference diode, cascodes its replica and keeps comparing while awake, and still carries the line 2 mV past its level at tt (doc/failures.md, items 35 and 46) |
| crossing_wake_hot | the wake-up at the crossings is not yet shown within 200 us at both code ends: with the new reference the largest-offset draw woke at codes 0/0 in 110.1 us at slow_hot, 84.8 and 109.1 us at ff, 3.0 V, 85 C (wcs, bcs), 116.7 us at fast_cold and 140.2 us at slow_bcs (crossings/run.py --only wake on commit fbdadc7), against 262 to 280 us before at the hot crossings; the runs at codes 63/31 did not finish within the sign-off command's 30 minutes on a machine shared with CI, so doc/crossings.md keeps its earlier wake section and the row stays open until both ends are rerun |
| ci_time | CI took 81 minutes on 8 cores in the clean-clone run of 9f4fa59 (the kakia.toml rows 65.5 of them), with other runs sharing the machine for some 20 of them, against the specification's aim of 30: with both DACs and their reference extracted, every transient of the whole macro grew (func, pd_overlap, wake and kick took 17 to 29 minutes each); before them, 31.0 to 39.4 minutes (060ce83, 59d21da, 800ea61) |
| kakia:goals:spec.offset_drift/min | goal of +-150 uV for the trimmed offset at -40 and 85 C missed: -172.1 uV (drift, tt, sample 6, CI run of commit 9f4fa59), stretch row of +-300 uV met at every sample; both trim steps hold within 2.83 % over temperature, and the rest is the drift of the op-amps' own offsets, which a trim at 27 C cannot follow (doc/failures.md, item 47) |
<!-- pending: end -->
