//------------------------------------------------------------------------------
// kakia_ctrl.sv  --  KAKIA gain and trim register and power-down, DVDD domain
//------------------------------------------------------------------------------
module kakia_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       pd_in,       // 1: power down, 0: awake
    input  logic [1:0] gain_in,     // 0: 2, 1: 4, 2: 7, 3: 10
    input  logic [5:0] t1_in,
    input  logic [4:0] t3_in,
    output logic       g2,
    output logic       g4,
    output logic       g7,
    output logic       g10,
    output logic [5:0] t1,
    output logic [4:0] t3,
    output logic       pd           // to the macro's PD pin, 1: powered down
);

    //--------------------------------------------------------------------------
    // State
    //--------------------------------------------------------------------------
    logic [1:0] gain;               // last gain loaded
    logic [3:0] tap;                // closed taps {g10, g7, g4, g2}
    logic [3:0] closing;            // tap closed on the last clock, 0 when steady

    logic [1:0] wanted;
    logic [3:0] wanted_tap;

    assign wanted     = load ? gain_in : gain;
    assign wanted_tap = 4'b0001 << wanted;

    //--------------------------------------------------------------------------
    // Registers, make-before-break sequence and power-down
    //--------------------------------------------------------------------------
    // A gain change closes the new tap beside the old one, and the old one
    // opens on the next clock, so the input loops never open. A load during
    // that overlap clock takes its codes at once and keeps its gain. The
    // overlap still ends on the tap that was closing, and a change to the new
    // gain starts on the clock after, with an overlap of its own.
    // Reset is asynchronous and opens any other tap as it closes gain 2's,
    // so it is meant for power-up, when no reading is taken.
    //
    // Power-down follows pd_in on every clock and touches nothing else, so a
    // wake-up keeps the gain and codes and is no load of whatever the inputs
    // hold. Reset powers down at once, with or without a clock. The gain and
    // codes are lost with DVDD: after DVDD returns the order is reset, load
    // gain and codes, then wake.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain    <= 2'd0;
            tap     <= 4'b0001;
            closing <= 4'b0000;
            t1      <= 6'd32;
            t3      <= 5'd16;
            pd      <= 1'b1;
        end else begin
            pd <= pd_in;

            if (load) begin
                gain <= gain_in;
                t1   <= t1_in;
                t3   <= t3_in;
            end

            if (closing != 4'b0000) begin
                tap     <= closing;
                closing <= 4'b0000;
            end else if (wanted_tap != tap) begin
                tap     <= tap | wanted_tap;
                closing <= wanted_tap;
            end
        end
    end

    //--------------------------------------------------------------------------
    // Pins, straight from the flip-flops
    //--------------------------------------------------------------------------
    assign {g10, g7, g4, g2} = tap;

endmodule
