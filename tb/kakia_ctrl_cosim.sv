//------------------------------------------------------------------------------
// kakia_ctrl_cosim.sv  --  kakia_ctrl for ngspice's d_cosim
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// One vector each way keeps the bit order that the deck expects, since
// Verilator's generator for d_cosim reorders ports. Compile this file first.
// kakia_ctrl has no timescale of its own and takes this one, so the
// co-simulation steps in nanoseconds and not in seconds.
module kakia_ctrl_cosim (
    input  logic [16:0] from_deck,      // clk rst_n load pd_in gain[1:0] t1[5:0] t3[4:0]
    output logic [15:0] to_deck         // g2_n g4 g7 g10 t1[5:0] t3[4:0] pd
);

    logic       g2, g4, g7, g10;
    logic [5:0] t1;
    logic [4:0] t3;
    logic       pd;

    kakia_ctrl ctrl (
        .clk     (from_deck[16]),
        .rst_n   (from_deck[15]),
        .load    (from_deck[14]),
        .pd_in   (from_deck[13]),
        .gain_in (from_deck[12:11]),
        .t1_in   (from_deck[10:5]),
        .t3_in   (from_deck[4:0]),
        .g2      (g2),
        .g4      (g4),
        .g7      (g7),
        .g10     (g10),
        .t1      (t1),
        .t3      (t3),
        .pd      (pd)
    );

    // g2 leaves inverted and the deck inverts it back. d_cosim holds every
    // output at 0 until Icarus first runs, after the operating point, and
    // the macro's input loops have no operating point without a closed tap.
    // pd leaves as it is, so it reads 0 (awake) at the operating point, and
    // reset sets it to 1 (powered down) only once Icarus runs.
    assign to_deck = {~g2, g4, g7, g10, t1, t3, pd};

endmodule
