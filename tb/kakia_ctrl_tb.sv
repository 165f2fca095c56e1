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
    logic       pd_in;
    logic [1:0] gain_in;
    logic [5:0] t1_in;
    logic [4:0] t3_in;
    logic       g2, g4, g7, g10;
    logic [5:0] t1;
    logic [4:0] t3;
    logic       pd;

    kakia_ctrl dut (.*);

    // clk_run low stops the clock low; set high again, the next tick of the
    // grid of half periods is a rising edge.
    bit clk_run = 1'b1;
    always #(PERIOD / 2) clk = clk_run & ~clk;

    logic [3:0] taps;
    assign taps = {g10, g7, g4, g2};

    int failures   = 0;
    int unknown    = 0;
    int compared   = 0;
    int overlaps   = 0;
    int sleeps     = 0;
    int wakes      = 0;
    int resets     = 0;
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
    // Power-down follows its input on every clock and touches nothing else.
    int         model_wanted;
    int         model_held;
    int         model_made;
    logic [5:0] model_t1;
    logic [4:0] model_t3;
    logic       model_pd;

    function automatic void model_reset();
        model_wanted = 0;
        model_held   = 0;
        model_made   = -1;
        model_t1     = 6'd32;
        model_t3     = 5'd16;
        model_pd     = 1'b1;
    endfunction

    function automatic void model_clock(bit strobe, logic sleep, int gain, logic [5:0] code1, logic [4:0] code3);
        model_pd = sleep;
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
    logic       last_pd;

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
        if (pd !== model_pd)
            fail($sformatf("pd %b, model %b", pd, model_pd));
        sleeps += pd === 1'b1 && last_pd === 1'b0;
        wakes  += pd === 1'b0 && last_pd === 1'b1;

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
        last_pd    = pd;
    endtask

    // Between clocks no tap may open or close.
    always @(taps)
        if (!in_reset && $realtime > 0 && !$isunknown(taps) && closed_count(taps) == 0)
            fail("no tap closed between clocks");

    // Every pin changes on a rising clock edge or at once as reset falls,
    // never as an input changes between edges, nor later in reset.
    realtime last_rise  = -1.0;
    realtime reset_edge = -1.0;
    realtime pd_rose    = -1.0;
    int      rises      = 0;

    always @(posedge clk) begin
        last_rise = $realtime;
        rises++;
    end
    always @(negedge rst_n)
        reset_edge = $realtime;
    always @(posedge pd)
        pd_rose = $realtime;

    always @(taps or t1 or t3 or pd)
        if ($realtime > 0 && $realtime != last_rise && $realtime != reset_edge)
            fail($sformatf("taps %b t1 %0d t3 %0d pd %b changed at neither a clock edge nor the reset edge",
                           taps, t1, t3, pd));


    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------
    // Inputs change on the falling edge; the model steps with the rising one.
    // pd_in holds pd_level, which step sets and cycle keeps.
    logic pd_level = 1'b1;

    task automatic step(logic strobe, logic sleep, logic [1:0] gain, logic [5:0] code1, logic [4:0] code3);
        @(negedge clk);
        load     = strobe;
        pd_in    = sleep;
        gain_in  = gain;
        t1_in    = code1;
        t3_in    = code3;
        pd_level = sleep;
        @(posedge clk);
        model_clock(strobe, sleep, gain, code1, code3);
        #1 check_clock();
    endtask

    task automatic cycle(logic strobe, logic [1:0] gain, logic [5:0] code1, logic [4:0] code3);
        step(strobe, pd_level, gain, code1, code3);
    endtask

    task automatic idle(int clocks);
        repeat (clocks) cycle(1'b0, 'x, 'x, 'x);
    endtask

    task automatic power(logic sleep);
        step(1'b0, sleep, 'x, 'x, 'x);
    endtask

    task automatic settle_at(int gain);
        cycle(1'b1, gain, model_t1, model_t3);
        idle(3);
    endtask

    task automatic count_unknown(string when);
        logic [15:0] outputs = {taps, t1, t3, pd};
        int          bits    = 0;
        for (int i = 0; i < 16; i++)
            bits += outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        if (bits > 0)
            $display("# FAIL at %t: %0d output bits X or Z %s", $realtime, bits, when);
        unknown += bits;
    endtask

    task automatic reset_check(string when);
        resets++;
        count_unknown(when);
        model_reset();
        if (taps !== 4'b0001 || t1 !== 6'd32 || t3 !== 5'd16 || pd !== 1'b1)
            fail($sformatf("%s: taps %b t1 %0d t3 %0d pd %b, not powered down at gain 2 and mid codes",
                           when, taps, t1, t3, pd));
        last_taps  = 4'b0001;
        last_count = 1;
        last_pd    = 1'b1;
    endtask

    // pd_in pulses between two edges, after the falling one and after the
    // rising one, are never seen.
    task automatic pulse_between_edges();
        @(negedge clk);
        load  = 1'b0;
        pd_in = ~pd_level;
        #5 pd_in = pd_level;
        @(posedge clk);
        model_clock(1'b0, pd_level, 0, 'x, 'x);
        #1 check_clock();
        #2 pd_in = ~pd_level;
        #5 pd_in = pd_level;
    endtask

    // Reset with the clock running, 4 ns after an edge, released on the
    // falling edge with pd_in at pd_level.
    task automatic reset_running(string when);
        logic was_pd;
        was_pd   = pd;
        in_reset = 1'b1;
        #3 rst_n = 1'b0;
        load     = 1'b0;
        #1 reset_check(when);
        if (was_pd === 1'b0 && pd_rose != reset_edge)
            fail($sformatf("%s: pd rose at %t, not at the reset edge %t", when, pd_rose, reset_edge));
        @(negedge clk);
        rst_n    = 1'b1;
        pd_in    = pd_level;
        in_reset = 1'b0;
    endtask

    // The clock stops low after the next falling edge and starts again with
    // a rising edge, at which the model steps.
    task automatic stop_clock();
        @(negedge clk);
        clk_run = 1'b0;
    endtask

    task automatic start_clock(logic sleep);
        realtime into;
        into = $realtime - PERIOD / 2 * $floor($realtime / (PERIOD / 2));
        #(PERIOD / 2 - into + 5.0);
        load     = 1'b0;
        pd_in    = sleep;
        gain_in  = 'x;
        t1_in    = 'x;
        t3_in    = 'x;
        pd_level = sleep;
        clk_run  = 1'b1;
        @(posedge clk);
        model_clock(1'b0, sleep, 0, 'x, 'x);
        #1 check_clock();
    endtask

    // With the clock stopped: the inputs move and nothing follows; reset is
    // asserted and pd rises at its edge; reset is released and nothing moves.
    // The clock then starts with pd_in at sleep.
    task automatic reset_stopped(string when, logic sleep);
        int   edges;
        logic was_pd;
        stop_clock();
        edges  = rises;
        was_pd = pd;
        #100;
        pd_in   = ~pd_in;
        #5 load = 1'b1;
        gain_in = 2'(model_wanted + 1);
        t1_in   = ~model_t1;
        t3_in   = ~model_t3;
        #5 load = 1'b0;
        pd_in   = ~pd_in;
        #5 pd_in = ~pd_in;
        #100;
        in_reset = 1'b1;
        rst_n    = 1'b0;
        #1 reset_check(when);
        if (was_pd === 1'b0 && pd_rose != reset_edge)
            fail($sformatf("%s: pd rose at %t, not at the reset edge %t", when, pd_rose, reset_edge));
        #200 rst_n = 1'b1;
        #200;
        if (rises != edges)
            fail($sformatf("%s: %0d clock edges while the clock was stopped", when, rises - edges));
        if (taps !== 4'b0001 || t1 !== 6'd32 || t3 !== 5'd16 || pd !== 1'b1)
            fail($sformatf("%s: taps %b t1 %0d t3 %0d pd %b after the release, with no clock",
                           when, taps, t1, t3, pd));
        count_unknown({when, ", released"});
        in_reset = 1'b0;
        start_clock(sleep);
    endtask

    int seed     = 7;
    int codes1[] = '{0, 63, 32, 1, 2, 4, 8, 16, 31, 33};
    int codes3[] = '{0, 31, 16, 1, 2, 4, 8, 15, 17};

    initial begin
        $timeformat(-9, 1, " ns", 1);

        // Power-up: every input unknown, reset asserted at once
        rst_n   = 1'b0;
        load    = 1'bx;
        pd_in   = 1'bx;
        gain_in = 'x;
        t1_in   = 'x;
        t3_in   = 'x;
        #1 reset_check("in reset at power-up");
        repeat (3) @(posedge clk);
        #1 reset_check("in reset with the clock running");

        // Released powered down, then the order after DVDD returns: load the
        // gain and codes, then wake.
        @(negedge clk);
        load   = 1'b0;
        pd_in  = 1'b1;
        rst_n  = 1'b1;
        repeat (3) @(posedge clk);
        #1 count_unknown("after reset with no load");
        in_reset = 1'b0;
        cycle(1'b1, 3, 6'd40, 5'd9);
        idle(3);
        power(1'b0);
        idle(2);

        // Every gain to every gain, awake and powered down
        for (int sleep = 0; sleep < 2; sleep++) begin
            power(sleep);
            for (int from = 0; from < 4; from++)
                for (int to = 0; to < 4; to++) begin
                    settle_at(from);
                    cycle(1'b1, to, 6'd32, 5'd16);
                    idle(3);
                end
        end
        power(1'b0);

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

        // Wake-ups with load low while gain_in, t1_in and t3_in hold other
        // values than the registers (or the same gain with other codes):
        // asleep for four clocks, awake for three, and nothing else moves.
        for (int gain = 0; gain < 4; gain++)
            for (int other = 0; other < 4; other++) begin
                logic [5:0] code1;
                logic [4:0] code3;
                code1 = 6'(7 + 13 * gain + 3 * other);
                code3 = 5'(29 - 5 * gain - other);
                cycle(1'b1, gain, code1, code3);
                idle(3);
                for (int i = 0; i < 8; i++) begin
                    step(1'b0, i >= 1 && i <= 4, other, ~code1, ~code3);
                    if (taps !== 4'b0001 << gain || t1 !== code1 || t3 !== code3)
                        fail($sformatf("power-down clock %0d: taps %b t1 %0d t3 %0d, held %b %0d %0d",
                                       i, taps, t1, t3, 4'b0001 << gain, code1, code3));
                end
            end

        // Power-down entered and left on the clock of a load (the overlap's
        // first), on the clock that ends the overlap, on the clock after, and
        // with a load on the overlap clock
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                for (int at = 0; at < 4; at++)
                    for (int enter = 0; enter < 2; enter++) begin
                        if (to == from)
                            continue;
                        power(!enter);
                        settle_at(from);
                        if (at == 0)
                            step(1'b1, enter, to, 6'd9, 5'd22);
                        else
                            cycle(1'b1, to, 6'd9, 5'd22);
                        if (at == 1)
                            power(enter);
                        if (at == 2) begin
                            idle(1);
                            power(enter);
                        end
                        if (at == 3)
                            step(1'b1, enter, (to + 1) % 4, 6'd50, 5'd3);
                        idle(4);
                    end

        // Back-to-back power-down toggles: alone, with a load on every
        // clock, and with pulses between edges
        power(1'b0);
        for (int i = 0; i < 16; i++)
            power(!(i % 2));
        for (int i = 0; i < 16; i++)
            step(1'b1, !(i % 2), (i * 3 + 2) % 4, 6'(60 - 3 * i), 5'(2 * i));
        idle(4);
        for (int i = 0; i < 4; i++) begin
            pulse_between_edges();
            pulse_between_edges();
            power(!pd_level);
        end
        idle(2);

        // Random loads, one clock in three, and power-down toggles, one in four
        for (int i = 0; i < 4000; i++) begin
            logic sleep;
            sleep = $random(seed) % 4 == 0 ? !pd_level : pd_level;
            if ($random(seed) % 3 == 0)
                step(1'b1, sleep, 2'($random(seed)), 6'($random(seed)), 5'($random(seed)));
            else
                step(1'b0, sleep, 'x, 'x, 'x);
        end
        idle(3);

        // Reset with the clock running: during an overlap awake, at gain 7
        // powered down, and during an overlap powered down
        power(1'b0);
        settle_at(3);
        cycle(1'b1, 1, 6'd1, 5'd2);
        reset_running("reset during an overlap, awake");
        idle(2);
        settle_at(2);
        power(1'b1);
        cycle(1'b1, 2, 6'd63, 5'd0);
        reset_running("reset at gain 7, powered down");
        idle(3);
        cycle(1'b1, 0, 6'd20, 5'd11);
        cycle(1'b1, 3, 6'd21, 5'd12);
        reset_running("reset during an overlap, powered down");
        power(1'b0);
        idle(3);
        count_unknown("after the resets with the clock running");

        // Reset asserted and released with the clock stopped: awake and
        // steady, powered down and steady, awake and powered down during an
        // overlap
        settle_at(3);
        cycle(1'b1, 3, 6'd17, 5'd30);
        idle(2);
        reset_stopped("reset with the clock stopped, awake", 1'b0);
        idle(3);
        settle_at(1);
        power(1'b1);
        reset_stopped("reset with the clock stopped, powered down", 1'b1);
        idle(2);
        power(1'b0);
        settle_at(2);
        cycle(1'b1, 0, 6'd44, 5'd5);
        reset_stopped("reset with the clock stopped during an overlap, awake", 1'b1);
        idle(2);
        cycle(1'b1, 2, 6'd3, 5'd27);
        idle(3);
        cycle(1'b1, 3, 6'd62, 5'd1);
        reset_stopped("reset with the clock stopped during an overlap, powered down", 1'b0);
        idle(3);
        count_unknown("after the last reset");

        // A bench that stopped early has checked too little.
        if (compared < 6000 || overlaps < 1300 || sleeps < 550 || wakes < 550 || resets < 9)
            fail($sformatf("only %0d clocks, %0d overlaps, %0d sleeps, %0d wakes and %0d resets were checked",
                           compared, overlaps, sleeps, wakes, resets));

        $display("# %0d clocks checked, %0d overlaps, %0d sleeps, %0d wakes, %0d resets",
                 compared, overlaps, sleeps, wakes, resets);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
