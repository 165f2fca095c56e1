KAKIA model at unequal test parameters
*------------------------------------------------------------------------------
* model_kakia.sp  --  kakia_model offsets, pole, noise and step
*------------------------------------------------------------------------------
* Every weight is off its binary value and every gain off its integer, so a
* swapped bit, gain or sign moves a figure.
.model kakia kakia_model gain=10 c1=32 c3=16
+ g2=1.98     g4=3.97     g7=6.93     g10=9.9
+ w1_0=150u   w1_1=320u   w1_2=610u   w1_3=1.27m  w1_4=2.45m  w1_5=5.1m
+ w3_0=300u   w3_1=640u   w3_2=1.22m  w3_3=2.55m  w3_4=4.9m
+ vos12=0.7m  vos3=-1.1m  r3r2=1.02
+ gbw=250k    en=120n     fc=200      iq=9.5u     rout=20
+ iq_pd=7n    rpd=8meg

*------------------------------------------------------------------------------
* Supplies, bridge and load
*------------------------------------------------------------------------------
VAVDD  AVDD      0       3.3
VAVSS  AVSS      0       0
VCM    INN       0       1.65
VD     INP       INN     dc 0 ac 1 pwl(0 0 1u 0 1.001u 10m)
VVREF  VREF      0       1.65
IBIAS  IBIAS     0       500n

VPD    PD        0       0
NDUT   AVDD AVSS INP INN VREF OUT IBIAS PD kakia
* 10 nA out of OUT, set in the power-down run
ILOAD  OUT       0       0
COUT   OUT       0       10p
CSAMP  OUT       0       2p

.control
pre_osdi kakia.osdi
set num_threads=1
set numdgt=12

* offsets at gains and codes
op
let iq_a = -i(vavdd)
let dc_g10_c32_16 = v(out) - v(vref)
print iq_a dc_g10_c32_16

altermod kakia gain=2
altermod kakia c1=45
altermod kakia c3=7
op
let dc_g2_c45_7 = v(out) - v(vref)
print dc_g2_c45_7

altermod kakia gain=7
altermod kakia c1=0
altermod kakia c3=31
op
let dc_g7_c0_31 = v(out) - v(vref)
print dc_g7_c0_31

altermod kakia gain=4
altermod kakia c1=63
altermod kakia c3=0
op
let dc_g4_c63_0 = v(out) - v(vref)
print dc_g4_c63_0

altermod kakia gain=10
altermod kakia c1=17
altermod kakia c3=22
op
let dc_g10_c17_22 = v(out) - v(vref)
print dc_g10_c17_22

* pole at gain 10
ac dec 200 100 10meg
let level = vdb(out)[0] - 3.0103
meas ac f3db_hz when vdb(out)=$&level
print f3db_hz

* input noise, 10 Hz and 10 kHz
noise v(out,vref) VD dec 10 10 100k
* densities sit in the plot before the totals
setplot previous
let noise_10_hz = inoise_spectrum[0]
let noise_10k_hz = inoise_spectrum[30]
let frequency_10k = frequency[30]
print noise_10_hz noise_10k_hz frequency_10k

* 10 mV step into 10 pF + 2 pF, one time constant on
tran 20n 20u
let tau = 9.9 / (2 * pi * 250k)
let t_tau = 1.0005u + tau
let vo = v(out) - v(vref)
meas tran v_before find vo at=0.9u
meas tran v_tau find vo at=$&t_tau
print v_before v_tau

* powered down: the bias source off, since the pin is let go, and 10 nA out
* of the released OUT
alter vpd dc = 1.2
alter ibias dc = 0
alter iload dc = 10n
op
let iq_pd_a = -i(vavdd)
let out_pd = v(out) - v(vref)
print iq_pd_a out_pd
.endc
.end
