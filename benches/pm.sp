* pm -- loop gain of A1, A2 and A3 in KAKIA by double injection
*------------------------------------------------------------------------------
* pm.sp  --  phase margin of every op-amp in its own loop
*------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/opamp.sp
.include ../cells/trim_dac6.sp
.include ../cells/trim_dac5.sp
.include ../cells/ls_up.sp
.include ../cells/gain_string.sp
.include ../cells/diff_res.sp
.include ../cells/ls_pd.sp
.include ../cells/pd_seq.sp
.include ../cells/tap_gate.sp
.include ../cells/dac_wake.sp
.include ../cells/kakia.sp
.include rig.sp


*------------------------------------------------------------------------------
* KAKIA with its three loops opened
*------------------------------------------------------------------------------
* The core of cells/kakia.sp, with a series voltage source and a shunt
* current source (Middlebrook) between each op-amp output and its net.
* A wrapper places the core at xdut.xcore, as kakia does in the other
* benches, so that nodeset.inc serves this deck too. PD shares TL's low
* driver, so the macro is awake.
.subckt kakia_open AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10
+      T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T3_4 T3_3 T3_2 T3_1 T3_0 PD
+      O1 A1OUT O2 A2OUT O3
XCORE  AVDD  AVSS  DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   T1_5  T1_4  T1_3  T1_2  T1_1  T1_0
+      T3_4  T3_3  T3_2  T3_1  T3_0  PD
+      O1    A1OUT O2    A2OUT O3    kakia_core
.ends kakia_open

XDUT   AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   TH    TL    TL    TL    TL    TL
+      TH    TL    TL    TL    TL    TL
+      O1    A1OUT O2    A2OUT O3    kakia_open
VZ1    O1    A1OUT dc 0 ac 0
IZ1    0     A1OUT dc 0 ac 0
VZ2    O2    A2OUT dc 0 ac 0
IZ2    0     A2OUT dc 0 ac 0
VZ3    O3    OUT   dc 0 ac 0
IZ3    0     OUT   dc 0 ac 0

*------------------------------------------------------------------------------
* Load and sampler
*------------------------------------------------------------------------------
* The sampling capacitor is emptied while its switch is open, as between
* conversions; left floating it leaves the operating point undefined.
* The load is the customer's, outside the macro, so it stays exactly 10 pF
* and 2 pF at every corner instead of following the kit's cap_cmim corner.
CL     OUT   0     10p
CS     SMP   0     2p
XSN    OUT   CK    SMP   0     sg13_hv_nmos  w=2u  l=0.5u
XSP    OUT   CKB   SMP   AVDD  sg13_hv_pmos  w=4u  l=0.4u
XRS    SMP   CKB   0     0     sg13_hv_nmos  w=2u  l=0.5u
VCK    CK    0     {vdd}
VCKB   CKB   0     0

*------------------------------------------------------------------------------
* Bridge, reference and pins
*------------------------------------------------------------------------------
* The control section sets the gain, the output level (swing, OUT - VREF),
* the bridge's common mode and the temperature by alterparam and reset, so
* that the pins and the starting point of nodeset.inc move together.
.param gain        = 2
.param swing       = 0
.param common      = {vdd/2}
.param reference   = {vdd/2}
.param code1       = 32
.param code3       = 16
.param temperature = 27
.include nodeset.inc

* VREF from a source of its own, so that A3 can run with the bridge away
* from VREF
VCM    CM    0     {common}
VDP    BP    CM    {swing/(2*gain)}
VDN    BN    CM    {-swing/(2*gain)}
RINP   BP    INP   1k
RINN   BN    INN   1k
VVREF  REF   0     {reference}
RREF   REF   VREF  1k

VG2    DG2   0     {dvdd*(gain == 2)}
VG4    DG4   0     {dvdd*(gain == 4)}
VG7    DG7   0     {dvdd*(gain == 7)}
VG10   DG10  0     {dvdd*(gain == 10)}
* mid codes (A1 32, A3 16) on TH and TL
VTH    DTH   0     {dvdd}
RG2    DG2   G2    1k
RG4    DG4   G4    1k
RG7    DG7   G7    1k
RG10   DG10  G10   1k
RTH    DTH   TH    1k
RTL    0     TL    1k

.control
set num_threads=1

* starting point at the header's temperature (nodeset.inc); each setting
* below is applied by reset
alterparam temperature=$temp

set a1 = 180
set a2 = 180
set a3 = 180

* own conditions: latch states at every operating point, and the DC gain
* from the outputs at VREF + 1 V and VREF - 1 V at every gain
set core = "xdut.xcore"
set c1 = 32
set c3 = 16
set latch_total = 0
set miss_worst = 0

* Settings: the bridge at half supply (0 below) at every gain, level and
* sampler state, for all three loops; then, for A3 alone, at the ends of the
* bridge's range with VREF at half supply, where A3 drives the difference of
* the bridge and VREF through R3. At those ends only VREF + 1 V with the
* sampler connected is run: over the three levels and both sampler states,
* at tt, slow_cold and fast_hot, it was the lowest at each end, and every
* other setting lay at least 1.9 degrees above it (57.2 degrees at 0.8 V,
* fast_hot).
set every_gain = ( 2 4 7 10 )
set every_level = ( 0 1 -1 )
set every_sampler = ( 1 0 )
foreach bridge 0 0.8 1.8
  if $bridge = 0
    set gains = ( $every_gain )
    set levels = ( $every_level )
    set samplers = ( $every_sampler )
    set place = "half"
    alterparam common={vdd/2}
  else
    set gains = ( 10 )
    set levels = ( 1 )
    set samplers = ( 1 )
    set place = "$bridge"
    alterparam common=$bridge
  end
  foreach g $gains
    set gain = $g
    foreach l $levels
      alterparam gain=$g
      alterparam swing=$l
      reset

      op
      let supply = v(avdd)
      set avdd_level = "$&supply"
      let latch_wrong = 0
      .include conditions.inc
      let total = $latch_total + latch_wrong
      set latch_total = "$&total"
      let output = v(out) - v(vref)
      let input = v(inp) - v(inn)
      if $l eq 1
        set output_high = "$&output"
        set input_high = "$&input"
      end
      if $l eq -1
        let closed = ($output_high - output)/($input_high - input)
        let miss = abs(20*log10(abs(closed)/$g))
        echo "# bridge $place gain $g: closed-loop DC gain $&closed"
        if miss gt $miss_worst
          set miss_worst = "$&miss"
        end
      end

      * A1 and A2 opened together: common mode (1), differential mode (-1)
      if $bridge = 0
        foreach sign 1 -1
          alter @vz1[acmag] = 1
          alter @vz2[acmag] = $sign
          ac dec 20 100 10meg
          let tv1 = -v(o1)/v(a1out)
          let tv2 = -v(o2)/v(a2out)
          set voltage = $curplot
          alter @vz1[acmag] = 0
          alter @vz2[acmag] = 0
          alter @iz1[acmag] = 1
          alter @iz2[acmag] = $sign
          ac dec 20 100 10meg
          let ti1 = -vz1#branch/(vz1#branch + 1)
          let ti2 = -vz2#branch/(vz2#branch + $sign)
          let t1 = ({$voltage}.tv1*ti1 - 1)/({$voltage}.tv1 + ti1 + 2)
          let t2 = ({$voltage}.tv2*ti2 - 1)/({$voltage}.tv2 + ti2 + 2)
          alter @iz1[acmag] = 0
          alter @iz2[acmag] = 0
          foreach amp 1 2
            let tmag = mag(t$amp)
            let tph = cph(t$amp)*180/pi

            * a measure that fails in this plot must not keep the last
            * amplifier's value, so it and its results are removed after use
            meas ac fc when tmag=1 fall=1
            meas ac phase find tph at=fc
            let margin = 180 + phase
            let fk = fc/1000
            echo "# A$amp mode $sign gain $g level $l: $&margin deg at $&fk kHz"
            if $amp = 1
              if margin lt $a1
                set a1 = "$&margin"
              end
            else
              if margin lt $a2
                set a2 = "$&margin"
              end
            end
            unlet fc phase margin
          end
        end
      end

      * A3 alone, sampler connected (1) and open (0)
      * A3's loop does not pass through the gain taps: at tt and fast_hot its
      * margin moved less than 0.2 degree over the four gains and was lowest at
      * gain 10, so it is opened at gain 10 only.
      if $g eq 10
        foreach sample $samplers
          if $sample = 0
            alter @vck[dc] = 0
            alter @vckb[dc] = $avdd_level
          end
          alter @vz3[acmag] = 1
          ac dec 20 100 10meg
          let tv3 = -v(o3)/v(out)
          set voltage = $curplot
          alter @vz3[acmag] = 0
          alter @iz3[acmag] = 1
          ac dec 20 100 10meg
          let ti3 = -vz3#branch/(vz3#branch + 1)
          let t3 = ({$voltage}.tv3*ti3 - 1)/({$voltage}.tv3 + ti3 + 2)
          alter @iz3[acmag] = 0
          let tmag = mag(t3)
          let tph = cph(t3)*180/pi
          meas ac fc when tmag=1 fall=1
          meas ac phase find tph at=fc
          let margin = 180 + phase
          let fk = fc/1000
          echo "# A3 sampler $sample bridge $place level $l: $&margin deg at $&fk kHz"
          if margin lt $a3
            set a3 = "$&margin"
          end
          unlet fc phase margin
        end
      end

      * Otherwise a run keeps every AC plot of the whole macro (4.5 GB for 96).
      destroy all
    end
  end
end
echo "latch_wrong = $latch_total"
echo "gain_miss_db = $miss_worst"
echo "a1_deg = $a1"
echo "a2_deg = $a2"
echo "a3_deg = $a3"
.endc
.end
