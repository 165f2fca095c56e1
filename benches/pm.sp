* pm -- loop gain of A1, A2 and A3 in KAKIA by double injection
*------------------------------------------------------------------------------
* pm.sp  --  phase margin of every op-amp in its own loop
*------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/opamp.sp
.include ../cells/trim_dac6.sp
.include ../cells/trim_dac5.sp
.include ../cells/dac_ref.sp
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
* The sampler is connected, its switch closed: with it open A3's margin lay
* 5.8 degrees or more higher (see the settings below). XRS empties the
* capacitor while the switch is open, as between conversions.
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

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------
* Each ac solves its own operating point from the starting point, as ngspice
* starts every analysis afresh. keepopinfo keeps each one as a plot of its
* own, and the conditions are read from the first of each setting, so that
* no separate op is solved. A .option line: one in the control section is
* lost at each reset.
.option keepopinfo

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

* Settings. With the bridge at half supply (0 below) the loops are opened
* at each gain and at VREF and VREF +- 1 V; then A3 alone at the ends of
* the bridge's range with VREF at half supply, where A3 drives the
* difference of the bridge and VREF through R3, at VREF + 1 V with the
* sampler connected, the lowest of the three levels and both sampler
* states at each end (57.2 degrees at 0.8 V, fast_hot, before the input
* switches).
*
* Settings are left out only where the full run of every setting at tt,
* slow_cold and fast_hot (signoff run of 2026-12-26, before this pruning)
* put them at least 2 degrees above the same amplifier's worst at every
* corner:
*   A1 and A2 in differential mode at gains 2, 4 and 7: 10.2 degrees or more
*     above (A2's differential worst is at gain 10, which stays);
*   level 0 in common mode at gains 4, 7 and 10: 2.4 or more (A2 at gain 2
*     lies 1.7 above, so gain 2 keeps it), and gains 4 and 7 at level 0
*     altogether;
*   A3 with the sampler open: 5.8 or more; with it connected at levels 0
*     and -1: 3.1 or more.
* This halves the ac analyses, from 64 to 30; each solves its operating
* point afresh by Newton, about 3 s of a run of 1.5 to 2 minutes.
foreach bridge 0 0.8 1.8
  if $bridge = 0
    set gains = ( 2 4 7 10 )
    set place = "half"
    alterparam common={vdd/2}
  else
    set gains = ( 10 )
    set place = "$bridge"
    alterparam common=$bridge
  end
  foreach g $gains
    set gain = $g
    set levels = ( 1 -1 )
    if $bridge = 0
      if $g = 2
        set levels = ( 0 1 -1 )
      end
      if $g = 10
        set levels = ( 0 1 -1 )
      end
    else
      set levels = ( 1 )
    end
    foreach l $levels
      alterparam gain=$g
      alterparam swing=$l
      reset
      set fresh = 1

      * which loops this setting opens: A1 and A2 in common mode (cm) and
      * in differential mode (dm), A3 with the sampler connected (open3)
      set cm = 0
      set dm = 0
      set open3 = 0
      if $bridge = 0
        set cm = 1
        if $g = 10
          set dm = 1
          if $l = 0
            set cm = 0
          end
          if $l = 1
            set open3 = 1
          end
        end
      else
        set open3 = 1
      end

      * A1 and A2 opened together: common mode (1), differential mode (-1)
      foreach sign 1 -1
        set run = $cm
        if $sign = -1
          set run = $dm
        end
        if $run = 1
          alter @vz1[acmag] = 1
          alter @vz2[acmag] = $sign
          ac dec 20 100 10meg
          set voltage = $curplot
          .include pm_point.inc
          setplot $voltage
          let tv1 = -v(o1)/v(a1out)
          let tv2 = -v(o2)/v(a2out)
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

      * A3 alone, sampler connected. A3's loop does not pass through the
      * gain taps: at tt and fast_hot its margin moved less than 0.2 degree
      * over the four gains and was lowest at gain 10, so it is opened at
      * gain 10 only.
      if $open3 = 1
        alter @vz3[acmag] = 1
        ac dec 20 100 10meg
        set voltage = $curplot
        .include pm_point.inc
        setplot $voltage
        let tv3 = -v(o3)/v(out)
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
        echo "# A3 sampler 1 bridge $place level $l: $&margin deg at $&fk kHz"
        if margin lt $a3
          set a3 = "$&margin"
        end
        unlet fc phase margin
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
