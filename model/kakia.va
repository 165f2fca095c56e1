//------------------------------------------------------------------------------
// kakia.va  --  behavioural model of the KAKIA amplifier
//------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// bit k of a code
`define BIT(code, k) (((code) >> (k)) & 1)

module kakia_model(AVDD, AVSS, INP, INN, VREF, OUT, IBIAS, PD);
    inout AVDD, AVSS, INP, INN, VREF, OUT, IBIAS, PD;
    electrical AVDD, AVSS, INP, INN, VREF, OUT, IBIAS, PD;
    electrical noise_in, settled;

    //--------------------------------------------------------------------------
    // Parameters
    //--------------------------------------------------------------------------
    // gain setting
    parameter integer gain  = 10        from [2:10] exclude (2:4) exclude (4:7) exclude (7:10);
    parameter real    g2    = 2.0       from (0:inf);
    parameter real    g4    = 4.0       from (0:inf);
    parameter real    g7    = 7.0       from (0:inf);
    parameter real    g10   = 10.0      from (0:inf);

    // trim codes
    parameter integer c1    = 32        from [0:63];
    parameter integer c3    = 16        from [0:31];

    // A1 DAC bit weights, V at A1's input
    parameter real    w1_0  = 156.25e-6;
    parameter real    w1_1  = 312.5e-6;
    parameter real    w1_2  = 625.0e-6;
    parameter real    w1_3  = 1.25e-3;
    parameter real    w1_4  = 2.5e-3;
    parameter real    w1_5  = 5.0e-3;

    // A3 DAC bit weights, V at A3's input
    parameter real    w3_0  = 312.5e-6;
    parameter real    w3_1  = 625.0e-6;
    parameter real    w3_2  = 1.25e-3;
    parameter real    w3_3  = 2.5e-3;
    parameter real    w3_4  = 5.0e-3;

    // offsets and difference amplifier
    parameter real    vos12 = 0.0;
    parameter real    vos3  = 0.0;
    parameter real    r3r2  = 1.0       from (0:inf);

    // dynamics, noise, supply, output
    parameter real    gbw   = 300e3     from (0:inf);
    parameter real    en    = 150e-9    from [0:inf);
    parameter real    fc    = 0.0       from [0:inf);
    parameter real    iq    = 9.7e-6    from [0:inf);
    parameter real    rout  = 10.0      from (0:inf);

    // power-down: PD's threshold (half of DVDD), the AVDD current, and the
    // path that holds the released OUT to VREF (R3a, R2a, the string, R2b
    // and R3b in series)
    parameter real    vpd   = 0.6       from (0:inf);
    parameter real    iq_pd = 4e-9      from [0:inf);
    parameter real    rpd   = 10e6      from (0:inf);

    // The bias pin is a pMOS diode to AVDD in the macro. A fixed 2 MOhm
    // stands for it, about 1 V at the 500 nA the bench pulls out.
    localparam real   rbias = 2e6;

    //--------------------------------------------------------------------------
    // Terms
    //--------------------------------------------------------------------------
    real g;             // closed-loop gain, selected setting
    real dac1;          // A1 DAC, from mid code 32
    real dac3;          // A3 DAC, from mid code 16
    real offset_a1;     // at the amplifier input
    real offset_a3;     // at A3's input
    real target;        // settled V(OUT) - V(VREF)
    real tau;           // one pole at gbw/g
    real asleep;        // 0 awake, 1 powered down, smooth between

    analog begin
        case (gain)
            2:       g = g2;
            4:       g = g4;
            7:       g = g7;
            default: g = g10;
        endcase

        // mid codes set the top bit alone
        dac1 = w1_0 * `BIT(c1, 0) + w1_1 * `BIT(c1, 1) + w1_2 * `BIT(c1, 2)
             + w1_3 * `BIT(c1, 3) + w1_4 * `BIT(c1, 4) + w1_5 * (`BIT(c1, 5) - 1);
        dac3 = w3_0 * `BIT(c3, 0) + w3_1 * `BIT(c3, 1) + w3_2 * `BIT(c3, 2)
             + w3_3 * `BIT(c3, 3) + w3_4 * (`BIT(c3, 4) - 1);

        offset_a1 = vos12 + dac1;
        offset_a3 = vos3 + dac3;

        // input noise, V(noise_in) across 1 Ohm
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(en * en, "white");
        I(noise_in) <+ flicker_noise(en * en * fc, 1.0, "flicker");

        // gain, offsets and pole
        target = g * (V(INP, INN) + V(noise_in)) - g * offset_a1 - (1 + r3r2) * offset_a3;
        tau    = g / (`M_TWO_PI * gbw);
        I(settled) <+ V(settled) - target + ddt(tau * V(settled));

        // Output about VREF, supply and bias. Powered down, OUT hangs from
        // VREF through rpd and the bias pin is let go; the wake-up itself is
        // not modelled.
        asleep = 0.5 * (1 + tanh((V(PD, AVSS) - vpd) / 0.05));
        I(OUT, AVSS)   <+ (1 - asleep) * (V(OUT, VREF) - V(settled)) / rout + asleep * V(OUT, VREF) / rpd;
        I(AVDD, AVSS)  <+ (1 - asleep) * iq + asleep * iq_pd;
        I(AVDD, IBIAS) <+ (1 - asleep) * V(AVDD, IBIAS) / rbias;
    end
endmodule
