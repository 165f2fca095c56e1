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


*------------------------------------------------------------------------------
* KAKIA with its three loops opened
*------------------------------------------------------------------------------
* The wiring of cells/kakia.sp, with a series voltage source and a shunt
* current source (Middlebrook) at each op-amp output, and the load and
* sampler inside.
.subckt kakia_open AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10
+      T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T3_4 T3_3 T3_2 T3_1 T3_0

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
XBIAS  AVDD  AVSS  IBIAS VBP   bias

*------------------------------------------------------------------------------
* Input stage
*------------------------------------------------------------------------------
* A1 takes INN, A2 takes INP; each feedback node FB is a Kelvin tap of the
* string, so OUT - VREF = G (INP - INN).
XA1    AVDD  AVSS  VBP   INN   FB1   O1    TR1A  TR1B  opamp
XA2    AVDD  AVSS  VBP   INP   FB2   O2    TR2A  TR2B  opamp
XSTR   A1OUT A2OUT FB1   FB2   G2H   G4H   G7H   G10H  G2L   G4L   G7L   G10L
+      AVDD  AVSS  gain_string

*------------------------------------------------------------------------------
* Difference amplifier
*------------------------------------------------------------------------------
XA3    AVDD  AVSS  VBP   INP3  INN3  O3    TR3A  TR3B  opamp
XDIF   A1OUT A2OUT INN3  INP3  OUT   VREF  AVSS  diff_res

*------------------------------------------------------------------------------
* Offset trim
*------------------------------------------------------------------------------
* A2 is left untrimmed: A1's DAC nulls the difference of the two input
* offsets, and A3's DAC its own.
XD1    AVDD  AVSS  VBP   TR1A  TR1B
+      T1H5  T1H4  T1H3  T1H2  T1H1  T1H0  T1L5  T1L4  T1L3  T1L2  T1L1  T1L0
+      trim_dac6
XD3    AVDD  AVSS  VBP   TR3A  TR3B
+      T3H4  T3H3  T3H2  T3H1  T3H0  T3L4  T3L3  T3L2  T3L1  T3L0
+      trim_dac5

*------------------------------------------------------------------------------
* Level shifters
*------------------------------------------------------------------------------
XLG2    DVDD  AVDD  AVSS  G2    G2H   G2L   ls_up
XLG4    DVDD  AVDD  AVSS  G4    G4H   G4L   ls_up
XLG7    DVDD  AVDD  AVSS  G7    G7H   G7L   ls_up
XLG10   DVDD  AVDD  AVSS  G10   G10H  G10L  ls_up
XLT1_5 DVDD  AVDD  AVSS  T1_5  T1H5  T1L5  ls_up
XLT1_4 DVDD  AVDD  AVSS  T1_4  T1H4  T1L4  ls_up
XLT1_3 DVDD  AVDD  AVSS  T1_3  T1H3  T1L3  ls_up
XLT1_2 DVDD  AVDD  AVSS  T1_2  T1H2  T1L2  ls_up
XLT1_1 DVDD  AVDD  AVSS  T1_1  T1H1  T1L1  ls_up
XLT1_0 DVDD  AVDD  AVSS  T1_0  T1H0  T1L0  ls_up
XLT3_4 DVDD  AVDD  AVSS  T3_4  T3H4  T3L4  ls_up
XLT3_3 DVDD  AVDD  AVSS  T3_3  T3H3  T3L3  ls_up
XLT3_2 DVDD  AVDD  AVSS  T3_2  T3H2  T3L2  ls_up
XLT3_1 DVDD  AVDD  AVSS  T3_1  T3H1  T3L1  ls_up
XLT3_0 DVDD  AVDD  AVSS  T3_0  T3H0  T3L0  ls_up

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
* Metal2 at about 0.15 fF/um with fringe, lengths from a floorplan with the
* string and R2/R3 between A1 and A2 and A3 beside the output pin.
XW01   A1OUT AVSS  cparasitic  c=45f
XW02   A2OUT AVSS  cparasitic  c=45f
XW03   FB1   AVSS  cparasitic  c=20f
XW04   FB2   AVSS  cparasitic  c=20f
XW05   INN3  AVSS  cparasitic  c=15f
XW06   INP3  AVSS  cparasitic  c=15f
XW07   OUT   AVSS  cparasitic  c=30f
XW08   VBP   AVSS  cparasitic  c=60f
XW09   TR1A  AVSS  cparasitic  c=10f
XW10   TR1B  AVSS  cparasitic  c=10f
XW11   TR3A  AVSS  cparasitic  c=10f
XW12   TR3B  AVSS  cparasitic  c=10f

*------------------------------------------------------------------------------
* Injection at each op-amp output
*------------------------------------------------------------------------------
VZ1    O1    A1OUT dc 0 ac 0
IZ1    0     A1OUT dc 0 ac 0
VZ2    O2    A2OUT dc 0 ac 0
IZ2    0     A2OUT dc 0 ac 0
VZ3    O3    OUT   dc 0 ac 0
IZ3    0     OUT   dc 0 ac 0

*------------------------------------------------------------------------------
* Load and sampler
*------------------------------------------------------------------------------
XCL    OUT   AVSS  cap_cmim  w=81.6u  l=81.6u
XCS    SMP   AVSS  cap_cmim  w=36.5u  l=36.5u
XSN    OUT   CK    SMP   AVSS  sg13_hv_nmos  w=2u  l=0.5u
XSP    OUT   CKB   SMP   AVDD  sg13_hv_pmos  w=4u  l=0.4u
* the sampling capacitor is emptied while its switch is open, as between
* conversions; left floating it leaves the operating point undefined
XRS    SMP   CKB   AVSS  AVSS  sg13_hv_nmos  w=2u  l=0.5u
VCK    CK    AVSS  {vdd}
VCKB   CKB   AVSS  0
.ends kakia_open

*------------------------------------------------------------------------------
* Supplies, bridge, reference and pins
*------------------------------------------------------------------------------
* Supplies without series resistance: with it the operating point failed
* to converge, and a supply's impedance is no part of these loops. The
* differential input puts OUT at VREF + level.
VAVDD  AVDD  0     {vdd}
VDVDD  DVDD  0     {dvdd}
IBIAS  IBIAS 0     500n
RBIAS  IBIAS 0     1g
VCM    CM    0     {vdd/2}
VDP    BP    CM    0
VDN    BN    CM    0
RINP   BP    INP   1k
RINN   BN    INN   1k
RVREF  CM    VREF  1k
VG2    DG2   0     0
VG4    DG4   0     0
VG7    DG7   0     0
VG10   DG10  0     {dvdd}
VTH    DTH   0     {dvdd}
RG2    DG2   G2    1k
RG4    DG4   G4    1k
RG7    DG7   G7    1k
RG10   DG10  G10   1k
RTH    DTH   TH    1k
RTL    0     TL    1k

* mid codes (A1 32, A3 16)
XK     AVDD  0     DVDD  INP   INN   VREF  OUT   IBIAS
+      G2    G4    G7    G10   TH    TL    TL    TL    TL    TL
+      TH    TL    TL    TL    TL    kakia_open

.control
set num_threads=1
set a1 = 180
set a2 = 180
set a3 = 180
op
let dvdd = v(dvdd)
let avdd = v(avdd)
foreach g 2 4 7 10
  alter @vg2[dc] = 0
  alter @vg4[dc] = 0
  alter @vg7[dc] = 0
  alter @vg10[dc] = 0
  alter @vg$g[dc] = $&dvdd
  foreach l 0 1 -1
    let half = $l/(2*$g)
    alter @vdp[dc] = $&half
    let half = -half
    alter @vdn[dc] = $&half
    alter @v.xk.vck[dc] = $&avdd
    alter @v.xk.vckb[dc] = 0

    * OUT must sit at VREF + level, or a level shifter is in the wrong state
    op
    let miss = abs(v(out) - v(vref) - $l)
    if miss > 0.02
      echo "Error: gain $g level $l: OUT is $&miss V off its level"
    end

    * A1 and A2 opened together: common mode (1), differential mode (-1)
    foreach sign 1 -1
      alter @v.xk.vz1[acmag] = 1
      alter @v.xk.vz2[acmag] = $sign
      ac dec 20 100 10meg
      let tv1 = -v(xk.o1)/v(xk.a1out)
      let tv2 = -v(xk.o2)/v(xk.a2out)
      set voltage = $curplot
      alter @v.xk.vz1[acmag] = 0
      alter @v.xk.vz2[acmag] = 0
      alter @i.xk.iz1[acmag] = 1
      alter @i.xk.iz2[acmag] = $sign
      ac dec 20 100 10meg
      let ti1 = -v.xk.vz1#branch/(v.xk.vz1#branch + 1)
      let ti2 = -v.xk.vz2#branch/(v.xk.vz2#branch + $sign)
      let t1 = ({$voltage}.tv1*ti1 - 1)/({$voltage}.tv1 + ti1 + 2)
      let t2 = ({$voltage}.tv2*ti2 - 1)/({$voltage}.tv2 + ti2 + 2)
      alter @i.xk.iz1[acmag] = 0
      alter @i.xk.iz2[acmag] = 0
      foreach amp 1 2
        let tmag = mag(t$amp)
        let tph = cph(t$amp)*180/pi
        meas ac fc when tmag=1 fall=1
        meas ac phase find tph at=fc
        let margin = 180 + phase
        let fk = fc/1000
        echo "# A$amp mode $sign gain $g level $l: $&margin deg at $&fk kHz"
        if $amp = 1
          if margin < $a1
            set a1 = "$&margin"
          end
        else
          if margin < $a2
            set a2 = "$&margin"
          end
        end
      end
    end

    * A3 alone, sampler connected (1) and open (0)
    foreach sample 1 0
      if $sample = 0
        alter @v.xk.vck[dc] = 0
        alter @v.xk.vckb[dc] = $&avdd
      end
      alter @v.xk.vz3[acmag] = 1
      ac dec 20 100 10meg
      let tv3 = -v(xk.o3)/v(out)
      set voltage = $curplot
      alter @v.xk.vz3[acmag] = 0
      alter @i.xk.iz3[acmag] = 1
      ac dec 20 100 10meg
      let ti3 = -v.xk.vz3#branch/(v.xk.vz3#branch + 1)
      let t3 = ({$voltage}.tv3*ti3 - 1)/({$voltage}.tv3 + ti3 + 2)
      alter @i.xk.iz3[acmag] = 0
      let tmag = mag(t3)
      let tph = cph(t3)*180/pi
      meas ac fc when tmag=1 fall=1
      meas ac phase find tph at=fc
      let margin = 180 + phase
      let fk = fc/1000
      echo "# A3 sampler $sample gain $g level $l: $&margin deg at $&fk kHz"
      if margin < $a3
        set a3 = "$&margin"
      end
    end
  end
end
echo "a1_deg = $a1"
echo "a2_deg = $a2"
echo "a3_deg = $a3"
.endc
.end
