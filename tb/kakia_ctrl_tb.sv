//------------------------------------------------------------------------------
// kakia_ctrl_tb.sv  --  self-checking testbench of the control logic
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module kakia_ctrl_tb;

    localparam real PERIOD = 50.0;     // 20 MHz
    localparam int  SHOWN  = 20;       // failures printed in full

    //--------------------------------------------------------------------------
    // Device under test
    //--------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic       load;
    logic [1:0] gain_in;
    logic [5:0] t1_in;
    logic [4:0] t3_in;
    logic       g2, g4, g7, g10;
    logic [5:0] t1;
    logic [4:0] t3;

    kakia_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    logic [3:0] taps;
    assign taps = {g10, g7, g4, g2};

    int failures   = 0;
    int unknown    = 0;
    int compared   = 0;
    int overlaps   = 0;
    bit in_reset   = 1'b1;

    task automatic fail(string what);
        failures++;
        if (failures <= SHOWN)
            $display("# FAIL at %t: %s", $realtime, what);
    endtask

    //--------------------------------------------------------------------------
    // Reference model
    //--------------------------------------------------------------------------
    // Gains are kept as indices 0..3; made is the tap being made, or -1.
    int         model_wanted;
    int         model_held;
    int         model_made;
    logic [5:0] model_t1;
    logic [4:0] model_t3;

    function automatic void model_reset();
        model_wanted = 0;
        model_held   = 0;
        model_made   = -1;
        model_t1     = 6'd32;
        model_t3     = 5'd16;
    endfunction

    function automatic void model_clock(bit strobe, int gain, logic [5:0] code1, logic [4:0] code3);
        if (strobe) begin
            model_wanted = gain;
            model_t1     = code1;
            model_t3     = code3;
        end
        if (model_made >= 0) begin
            model_held = model_made;
            model_made = -1;
        end else if (model_wanted != model_held) begin
            model_made = model_wanted;
        end
    endfunction

    function automatic logic [3:0] model_taps();
        logic [3:0] closed = '0;
        closed[model_held] = 1'b1;
        if (model_made >= 0)
            closed[model_made] = 1'b1;
        return closed;
    endfunction

    //--------------------------------------------------------------------------
    // Checks at every clock
    //--------------------------------------------------------------------------
    logic [3:0] last_taps;
    int         last_count;

    function automatic int closed_count(logic [3:0] value);
        return $countones(value);
    endfunction

    task automatic check_clock();
        int count = closed_count(taps);

        compared++;
        if (taps !== model_taps())
            fail($sformatf("taps %b, model %b", taps, model_taps()));
        if (t1 !== model_t1)
            fail($sformatf("t1 %0d, model %0d", t1, model_t1));
        if (t3 !== model_t3)
            fail($sformatf("t3 %0d, model %0d", t3, model_t3));

        // make before break, whatever the model says
        if ($isunknown(taps))
            fail($sformatf("taps %b unknown", taps));
        else if (count == 0)
            fail("no tap closed");
        else if (count > 2)
            fail($sformatf("taps %b: %0d closed", taps, count));
        else if (count == 2) begin
            overlaps++;
            if (last_count != 1)
                fail($sformatf("taps %b: two closed for more than one clock", taps));
            else if ((taps & last_taps) != last_taps)
                fail($sformatf("taps %b: the old tap %b opened during the overlap", taps, last_taps));
        end else if (last_count == 1 && taps != last_taps)
            fail($sformatf("taps %b after %b: changed without an overlap", taps, last_taps));
        else if (last_count == 2 && (taps & last_taps) != taps)
            fail($sformatf("taps %b after %b: a tap closed while one opened", taps, last_taps));

        last_taps  = taps;
        last_count = count;
    endtask

    // Between clocks no tap may open or close.
    always @(taps)
        if (!in_reset && $realtime > 0 && !$isunknown(taps) && closed_count(taps) == 0)
            fail("no tap closed between clocks");

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------
    // Inputs change on the falling edge; the model steps with the rising one.
    task automatic cycle(logic strobe, logic [1:0] gain, logic [5:0] code1, logic [4:0] code3);
        @(negedge clk);
        load    = strobe;
        gain_in = gain;
        t1_in   = code1;
        t3_in   = code3;
        @(posedge clk);
        model_clock(strobe, gain, code1, code3);
        #1 check_clock();
    endtask

    task automatic idle(int clocks);
        repeat (clocks) cycle(1'b0, 'x, 'x, 'x);
    endtask

    task automatic settle_at(int gain);
        cycle(1'b1, gain, model_t1, model_t3);
        idle(3);
    endtask

    task automatic count_unknown(string when);
        logic [14:0] outputs = {taps, t1, t3};
        int          bits    = 0;
        for (int i = 0; i < 15; i++)
            bits += outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        if (bits > 0)
            $display("# FAIL at %t: %0d output bits X or Z %s", $realtime, bits, when);
        unknown += bits;
    endtask

    task automatic reset_check(string when);
        count_unknown(when);
        model_reset();
        if (taps !== 4'b0001 || t1 !== 6'd32 || t3 !== 5'd16)
            fail($sformatf("%s: taps %b t1 %0d t3 %0d, not gain 2 at mid codes", when, taps, t1, t3));
        last_taps  = 4'b0001;
        last_count = 1;
    endtask

    int seed     = 7;
    int codes1[] = '{0, 63, 32, 1, 2, 4, 8, 16, 31, 33};
    int codes3[] = '{0, 31, 16, 1, 2, 4, 8, 15, 17};

    initial begin
        $timeformat(-9, 1, " ns", 1);

        // Power-up: every input unknown, reset asserted at once
        rst_n   = 1'b0;
        load    = 1'bx;
        gain_in = 'x;
        t1_in   = 'x;
        t3_in   = 'x;
        #1 reset_check("in reset at power-up");
        repeat (3) @(posedge clk);
        #1 reset_check("in reset with the clock running");

        @(negedge clk);
        load   = 1'b0;
        rst_n  = 1'b1;
        repeat (3) @(posedge clk);
        #1 count_unknown("after reset with no load");
        in_reset = 1'b0;

        // Every gain to every gain
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                settle_at(from);
                cycle(1'b1, to, 6'd32, 5'd16);
                idle(3);
            end

        // Code edges, alone and with a gain change
        foreach (codes1[i]) begin
            cycle(1'b1, model_wanted, codes1[i], codes3[i % codes3.size()]);
            idle(1);
        end
        foreach (codes3[i]) begin
            cycle(1'b1, (model_wanted + 1) % 4, codes1[codes1.size() - 1 - i], codes3[i]);
            idle(2);
        end

        // Back-to-back loads, every clock a new gain
        settle_at(0);
        for (int i = 0; i < 12; i++)
            cycle(1'b1, (i * 3 + 1) % 4, 6'(i), 5'(31 - i));
        idle(4);

        // A load on the overlap clock: back, to a third gain, or the same
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                for (int next = 0; next < 4; next++) begin
                    if (to == from)
                        continue;
                    settle_at(from);
                    cycle(1'b1, to, 6'd5, 5'd7);
                    cycle(1'b1, next, 6'd58, 5'd24);
                    idle(4);
                end

        // Random loads, one clock in three
        for (int i = 0; i < 4000; i++) begin
            if ($random(seed) % 3 == 0)
                cycle(1'b1, 2'($random(seed)), 6'($random(seed)), 5'($random(seed)));
            else
                cycle(1'b0, 'x, 'x, 'x);
        end
        idle(3);

        // Reset during an overlap, then with the gain away from 2
        settle_at(3);
        cycle(1'b1, 1, 6'd1, 5'd2);
        in_reset = 1'b1;
        #3 rst_n = 1'b0;
        load     = 1'b0;
        #1 reset_check("reset during an overlap");
        @(negedge clk) rst_n = 1'b1;
        in_reset = 1'b0;
        idle(2);
        settle_at(2);
        cycle(1'b1, 2, 6'd63, 5'd0);
        in_reset = 1'b1;
        #3 rst_n = 1'b0;
        load     = 1'b0;
        #1 reset_check("reset at gain 7");
        @(negedge clk) rst_n = 1'b1;
        in_reset = 1'b0;
        idle(3);
        count_unknown("after the second reset");

        // A bench that stopped early has checked too little.
        if (compared < 4600 || overlaps < 1100)
            fail($sformatf("only %0d clocks and %0d overlaps were checked", compared, overlaps));

        $display("# %0d clocks checked, %0d overlaps", compared, overlaps);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
