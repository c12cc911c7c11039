// Self-checking testbench of nn_clock driving the loop model
`timescale 1ns / 1ps

module nn_logic_tb;

    parameter real VOS_RAW = 1e-3;
    parameter real VOS_RES = 5e-6;

    // clock tick and output reading, in ns and V
    localparam real TICK = 125.0;
    localparam real SETTLE = 250e3;
    localparam int  WINDOW = 16000;
    localparam real MOVING = 0.5e-6;
    localparam real LIMIT = 60e6;

    // hold, tail and settle counts of nn_clock, in ticks, and OUT's band while READY is high
    localparam int  HOLD_TICKS = 96;
    localparam int  TAIL_TICKS = 16;
    localparam int  SETTLE_TICKS = 512;
    localparam real READY_BAND = 0.01;

    // OUT after a GAIN change, sampled every 100 ns
    localparam int  TRACE = 4000;
    localparam int  FINAL = 200;
    localparam real BAND = 0.5e-3;
    localparam real SETTLE_LIMIT = 300e3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] test = 2'b00;
    logic       en = 1'b1, gain = 1'b0, vdda_ok = 1'b1, vddl_ok = 1'b1;
    logic       pha, phb, phc, pd, hold_n, g10, g20, ready;
    real        sense_p = 0.05, sense_n = 0.0;
    real        out, vi;

    int checks = 0;
    int failures = 0;
    bit armed = 1'b0;

    nn_clock dut (.CLK(clk), .RST_N(rst_n), .TEST(test), .EN(en), .GAIN(gain), .VDDA_OK(vdda_ok), .VDDL_OK(vddl_ok),
                  .PHA(pha), .PHB(phb), .PHC(phc), .PD(pd), .HOLD_N(hold_n), .G10(g10), .G20(g20), .READY(ready));

    // No charge is injected here, so the model can take 5 ns steps, which keeps the bench to about a
    // minute and a half. The step must not divide 62.5 ns, or the edges of A and B would fall on model steps.
    nn_model #(.VOS_RAW(VOS_RAW), .VOS_RES(VOS_RES), .STEP(5.0)) loop (
        .sense_p(sense_p), .sense_n(sense_n), .pha(pha), .phb(phb), .phc(phc), .pd(pd), .hold_n(hold_n),
        .g10(g10), .g20(g20), .out(out), .vi(vi));

    always #(TICK / 2) clk = ~clk;

    initial begin
        #(LIMIT);
        $fatal(1, "nn_logic_tb: stopped at the limit of %0.1f ms simulated", LIMIT * 1e-6);
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display({"FAIL at %0.1f ns: %s (A=%b B=%b C=%b PD=%b HOLD_N=%b G10=%b G20=%b READY=%b TEST=%b GAIN=%b ",
                          "EN=%b VDDA_OK=%b VDDL_OK=%b)"}, $realtime, what, pha, phb, phc, pd, hold_n, g10, g20, ready,
                         test, gain, en, vdda_ok, vddl_ok);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // unknowns at every clock edge
    always @(clk) if (armed) check((^{pha, phb, phc, pd, hold_n, g10, g20, ready}) !== 1'bx, "unknown output");

    // A gain change swaps G10 and G20 on one clock edge, in the middle of a gap of at least two ticks.
    logic [1:0] taps_before = 2'b00;
    bit         phase_before = 1'b0;
    int         gain_changes = 0;

    always @(posedge clk) begin
        #1;
        if (armed && taps_before != 2'b00 && {g20, g10} != 2'b00 && {g20, g10} != taps_before) begin
            gain_changes++;
            check(!phase_before && pha === 1'b0 && phb === 1'b0, "the gain changed without a gap around it");
        end
        taps_before = {g20, g10};
        phase_before = (pha === 1'b1 || phb === 1'b1);
    end

    // READY against its rule, at every clock edge
    // The inputs pass two flops here as they do in nn_clock. The count restarts when the hold ends,
    // when the taps swap, and after a change of TEST on the first edge with a phase on.
    logic [1:0] test_meta, test_seen, test_taken;
    logic       gain_meta, gain_seen, gain_taken, powered_meta, powered_seen, vdda_meta, vdda_seen;
    logic [1:0] taps_last = 2'b00;
    logic       hold_last = 1'b0;
    bit         awaiting = 1'b0, stopped = 1'b1;
    int         edges = 0, restarted = 0, ready_rises = 0;
    realtime    clock_edge = 0.0;

    always @(posedge clk) begin
        test_meta <= test;
        test_seen <= test_meta;
        gain_meta <= gain;
        gain_seen <= gain_meta;
        powered_meta <= en && vddl_ok;
        powered_seen <= powered_meta;
        vdda_meta <= vdda_ok;
        vdda_seen <= vdda_meta;
    end

    // phase and tap monitors, and the power-down's order
    nn_clock_checks #(.ORDER(1'b1), .ORDER_LINES("EN and VDDL_OK")) monitor (
        .clk(clk), .armed(armed), .rst_n(rst_n), .test(test), .gain(gain), .en(en), .vdda_ok(vdda_ok), .vddl_ok(vddl_ok),
        .pha(pha), .phb(phb), .phc(phc), .pd(pd), .hold_n(hold_n), .g10(g10), .g20(g20), .ready(ready),
        .running(dut.running), .powered_seen(powered_seen));

    always @(posedge clk) begin
        bit changed, pending, expected;
        clock_edge = $realtime;
        #1;
        edges++;
        changed = test_seen !== test_taken || gain_seen !== gain_taken;
        test_taken = test_seen;
        gain_taken = gain_seen;
        if (changed) begin
            awaiting = 1'b1;
        end else if (awaiting && (pha === 1'b1 || phb === 1'b1)) begin
            awaiting = 1'b0;
            restarted = edges;
        end
        if (hold_n === 1'b1 && hold_last !== 1'b1) begin
            restarted = edges;
            stopped = 1'b0;
        end
        if (rst_n !== 1'b1 || powered_seen !== 1'b1 || vdda_seen !== 1'b1)
            stopped = 1'b1;
        if (taps_last != 2'b00 && {g20, g10} != 2'b00 && {g20, g10} != taps_last)
            restarted = edges;
        pending = (g10 === 1'b1 || g20 === 1'b1) && g20 !== gain_seen;
        expected = rst_n === 1'b1 && powered_seen === 1'b1 && vdda_seen === 1'b1 && hold_n === 1'b1 && !stopped
                   && !changed && !awaiting && !pending && edges - restarted >= SETTLE_TICKS;
        if (armed) begin
            check(ready === expected, expected ? "READY low" : "READY high");
            if (ready === 1'b1 && edges - restarted == SETTLE_TICKS)
                ready_rises++;
        end
        hold_last = hold_n;
        taps_last = {g20, g10};
    end

    always @(ready) begin
        #0.001 if (armed && rst_n === 1'b1) check($realtime - clock_edge < 0.01, "READY changed between clock edges");
    end

    // OUT while READY is high, from its next rise, against the value that OUT settles to
    bit  tracking = 1'b0, risen = 1'b0;
    real highest, lowest;
    int  tracked;

    always @(posedge ready) if (tracking) risen = 1'b1;

    always #100 if (tracking && risen && ready === 1'b1) begin
        tracked++;
        if (out - sense_n > highest) highest = out - sense_n;
        if (out - sense_n < lowest) lowest = out - sense_n;
    end

    task automatic start_tracking;
        highest = -1e9;
        lowest = 1e9;
        tracked = 0;
        risen = 1'b0;
        tracking = 1'b1;
    endtask

    task automatic judge_tracking(input real final_value, input string what);
        real worst;
        tracking = 1'b0;
        worst = highest - final_value > final_value - lowest ? highest - final_value : final_value - lowest;
        $display("%s: OUT within %.3f %% of its final value while READY was high, %0d samples", what,
                 worst / magnitude(final_value) * 100.0, tracked);
        check(tracked > 0, $sformatf("%s: READY did not rise", what));
        check(worst <= READY_BAND * magnitude(final_value), $sformatf("%s: OUT off by %.3f mV while READY was high",
                                                                      what, worst * 1e3));
    endtask

    // READY back after a change, SETTLE_TICKS after it is in force (timed by the monitor). A change
    // made just before takes two edges to reach READY, so the wait starts after them.
    task automatic wait_ready(input string what);
        int count = 0;
        repeat (2) @(posedge clk);
        #1 while (ready !== 1'b1 && count < HOLD_TICKS + SETTLE_TICKS + 64) begin
            @(posedge clk) #1;
            count++;
        end
        check(ready === 1'b1, $sformatf("READY did not return after %s", what));
    endtask

    // output of the loop
    task automatic output_mean(output real mean);
        real sum = 0.0;
        repeat (WINDOW) #1 sum += out - sense_n;
        mean = sum / WINDOW;
    endtask

    task automatic settled_output(output real value);
        real first, second;
        #(SETTLE);
        output_mean(first);
        output_mean(second);
        check(magnitude(second - first) < MOVING, $sformatf("output still moves by %.3f uV", (second - first) * 1e6));
        value = second;
    endtask

    // In chopping the two halves of each gap cancel the input held on the pair, so the input counts
    // for 14 of the 16 ticks while VOS_RES and the OTA's output conductance count for all 16. The
    // residual at the input is then at most 16/14 x (|VOS_RES| + |VI - VI0| / (GM ROUT)), with
    // VI = OUT + VSHIFT, and we allow 0.5 uV more for what settling leaves.
    function automatic real residual_bound(input real output_volts);
        real internal = sense_n + output_volts + loop.VSHIFT;
        return 16.0 / 14.0 * (magnitude(loop.VOS_RES) + magnitude(internal - loop.VI0) / (loop.GM * loop.ROUT)) + 0.5e-6;
    endfunction

    function automatic real ratio();
        return gain ? loop.RATIO_20 : loop.RATIO;
    endfunction

    task automatic judge_output(input real measured, input real signal, input string what);
        real expected = ratio() * signal;
        $display("%s: SENSE_N %+4.0f mV, input %5.1f mV, error %+.3f uV at the input", what, sense_n * 1e3,
                 (sense_p - sense_n) * 1e3, (measured - expected) / ratio() * 1e6);
        check(magnitude(measured - expected) <= ratio() * residual_bound(expected),
              $sformatf("%s output %.6f V, %.6f V expected", what, measured, expected));
    endtask

    task automatic expect_output(input real signal, input string what, output real measured);
        settled_output(measured);
        judge_output(measured, signal, what);
    endtask

    // chopping over the input range at three levels of SENSE_N, with both chopping codes
    task automatic expect_range(input real lowest, input real highest, input string what);
        real measured;
        for (int level = 0; level < 3; level++)
            for (int step = 0; step < 5; step++) begin
                sense_n = 0.05 * (level - 1);
                sense_p = sense_n + (level == 1 ? highest - (highest - lowest) / 4 * step
                                                : lowest + (highest - lowest) / 4 * step);
                test = (level == 2) ? 2'b11 : 2'b00;
                expect_output(sense_p - sense_n, what, measured);
            end
    endtask

    // GAIN changed on a clock edge, and how long OUT takes to stay within BAND of its final value
    task automatic expect_gain_step(input bit high, output real settle_ns);
        real trace[TRACE];
        real final_value = 0.0;
        int  last_outside = -1;
        start_tracking();
        @(posedge clk) #10 gain = high;
        for (int index = 0; index < TRACE; index++) begin
            #100 trace[index] = out - sense_n;
        end
        for (int index = TRACE - FINAL; index < TRACE; index++)
            final_value += trace[index] / FINAL;
        for (int index = 0; index < TRACE; index++)
            if (magnitude(trace[index] - final_value) > BAND)
                last_outside = index;
        settle_ns = (last_outside + 1) * 100.0;
        $display("gain %0d: OUT within %.1f mV after %.1f us", high ? 20 : 10, BAND * 1e3, settle_ns * 1e-3);
        check(settle_ns <= SETTLE_LIMIT, $sformatf("OUT took %.1f us to settle after the gain change", settle_ns * 1e-3));
        judge_output(final_value, sense_p - sense_n, $sformatf("gain %0d after the change", high ? 20 : 10));
        judge_tracking(final_value, $sformatf("gain %0d after the change", high ? 20 : 10));
    endtask

    // phase checks
    task automatic expect_frozen(input bit phase_a);
        repeat (40) begin
            @(posedge clk) #1;
            check(phase_a ? (pha === 1'b1 && phb === 1'b0) : (pha === 1'b0 && phb === 1'b1),
                  phase_a ? "not frozen in A" : "not frozen in B");
        end
    endtask

    task automatic expect_chopping;
        realtime first_rise;
        @(posedge pha);
        first_rise = $realtime;
        @(negedge pha);
        check($realtime - first_rise > 874.9 && $realtime - first_rise < 875.1, "A high time is not 875 ns");
        @(posedge phb);
        check($realtime - first_rise > 999.9 && $realtime - first_rise < 1000.1, "B does not rise half a period after A");
        @(negedge phb);
        check($realtime - monitor.b_rose > 874.9 && $realtime - monitor.b_rose < 875.1, "B high time is not 875 ns");
        @(posedge pha);
        check($realtime - first_rise > 1999.9 && $realtime - first_rise < 2000.1, "chop period is not 2 us");
    endtask

    task automatic expect_mode(input logic [1:0] mode);
        // The first phase after a change into chopping may be short, so skip a period.
        repeat (20) @(posedge clk);
        case (mode)
            2'b01: expect_frozen(1'b1);
            2'b10: expect_frozen(1'b0);
            default: repeat (3) expect_chopping();
        endcase
    endtask

    task automatic wait_tick(input int number);
        do @(posedge clk); while (dut.tick != number[3:0]);
    endtask

    // the three lines that stop the loop
    localparam int EN_LINE = 0, VDDL_LINE = 1, VDDA_LINE = 2;

    function automatic string line_name(input int line);
        return line == EN_LINE ? "EN" : line == VDDL_LINE ? "VDDL_OK" : "VDDA_OK";
    endfunction

    task automatic drive(input int line, input logic level);
        case (line)
            EN_LINE: en = level;
            VDDL_LINE: vddl_ok = level;
            default: vdda_ok = level;
        endcase
    endtask

    // power-down: every output in its defined state and OUT on VSS
    task automatic expect_power_down;
        repeat (8) begin
            @(posedge clk) #1;
            check(pha === 1'b1 && phb === 1'b0 && phc === 1'b1, "phases not held in A in power-down");
            check(pd === 1'b1 && hold_n === 1'b0 && g10 === 1'b0 && g20 === 1'b0 && ready === 1'b0,
                  "modes wrong in power-down");
            check(out == 0.0, $sformatf("OUT at %.6f V in power-down", out));
        end
    endtask

    // VDDA_OK low: VI held as in power-down, but with PD low
    task automatic expect_vdda_hold;
        repeat (8) begin
            @(posedge clk) #1;
            check(pha === 1'b1 && phb === 1'b0 && phc === 1'b1, "phases not held in A with VDDA_OK low");
            check(pd === 1'b0 && hold_n === 1'b0 && g10 === 1'b0 && g20 === 1'b0 && ready === 1'b0,
                  "modes wrong with VDDA_OK low");
        end
    endtask

    // The hold pulls VI to its start level, off by the raw offset's current through R_HOLD.
    task automatic expect_vi_held;
        real start = loop.V_START + loop.R_HOLD * loop.GM * (loop.VOS_RAW + loop.VOS_RES);
        #(20e3);
        $display("VDDA_OK low: VI %.4f V, OUT %.4f V, PD %b", vi, out, pd);
        check(magnitude(vi - start) < 1e-3, $sformatf("VI at %.4f V with VDDA_OK low, %.4f V expected", vi, start));
        check(magnitude(out - (vi - loop.VSHIFT)) < 1e-3, "OUT does not follow VI with VDDA_OK low");
    endtask

    // A line falls with the loop running. EN or VDDL_OK: READY and B fall on the edge that takes it
    // in, A comes on after a gap tick and PD with it, the tap leaves TAIL_TICKS after PD and the hold
    // switch closes a tick after the tap. VDDA_OK: READY at once, the tap a tick later and the hold
    // switch a tick after the tap, with PD low.
    task automatic expect_sleep(input int line);
        int taken = -1, ready_fell = -1, a_on = -1, pd_rose = -1, tap_left = -1, hold_closed = -1;
        bit b_on = 1'b0, a_last = 1'b0, gap = 1'b0, moved = 1'b0, unchanged = 1'b0;
        logic [1:0] taps = {g20, g10};
        string from = "";
        string what = $sformatf("power-down by %s at gain %0d in TEST %b", line_name(line), gain ? 20 : 10, test);
        check(ready === 1'b1 && taps != 2'b00, {"the loop not running before ", line_name(line), " fell"});
        @(posedge clk) #10 drive(line, 1'b0);
        for (int count = 0; count < 2 + TAIL_TICKS + 8; count++) begin
            @(posedge clk) #1;
            if (taken < 0 && (line == VDDA_LINE ? vdda_seen === 1'b0 : powered_seen === 1'b0)) begin
                taken = count;
                from = a_last ? "A" : b_on ? "B" : "a gap";
                unchanged = phb === 1'b0 && pd === 1'b0 && hold_n === 1'b1 && {g20, g10} === taps;
            end
            if (ready_fell < 0 && ready === 1'b0) ready_fell = count;
            if (pd_rose < 0 && pd === 1'b1) pd_rose = count;
            if (tap_left < 0 && g10 === 1'b0 && g20 === 1'b0) tap_left = count;
            if (tap_left < 0 && {g20, g10} !== taps) moved = 1'b1;
            if (hold_closed < 0 && hold_n === 1'b0) hold_closed = count;
            if (taken >= 0 && count == taken + 1) gap = pha === 1'b0 && phb === 1'b0;
            if (taken >= 0 && count > taken && a_on < 0 && pha === 1'b1 && !a_last) a_on = count;
            a_last = pha === 1'b1;
            b_on = phb === 1'b1;
        end
        if (line == VDDA_LINE) begin
            check(tap_left >= 0 && hold_closed == tap_left + 1, "the hold switch did not close a tick after the tap left FB");
            check(ready_fell >= 0 && ready_fell < tap_left, "READY did not fall before the tap left FB, VDDA_OK");
            check(pd_rose < 0, "PD rose with VDDA_OK");
            return;
        end
        $display("%s, from %s: A and PD on %0d edges after it was taken in, the tap left %0d edges after PD, HOLD_N fell %0d later",
                 what, from, a_on - taken, tap_left - pd_rose, hold_closed - tap_left);
        check(taken >= 0 && ready_fell == taken, {"READY did not fall on the edge that took in ", what});
        check(unchanged, {"B on, PD high or the tap or hold moved on the edge that took in ", what});
        check(gap && a_on == taken + 2, {"A did not come on after one gap tick in ", what});
        check(pd_rose == a_on, {"PD did not rise with A in ", what});
        check(tap_left == pd_rose + TAIL_TICKS && !moved, {"the tap did not stay on FB for TAIL_TICKS after PD in ", what});
        check(hold_closed == tap_left + 1, {"the hold switch did not close a tick after the tap left FB in ", what});
    endtask

    // The line has just risen: PD falls (or stays low) as it is taken in, the tap leaves and VI is
    // held if they are not yet, VI stays held for 96 ticks, the hold opens a tick before the tap
    // joins, and READY rises SETTLE_TICKS after the hold opens.
    task automatic expect_restart(input int line, input string what);
        int taken = -1, tap_left = -1, hold_closed = -1, hold_opened = -1, tap_joined = -1, ready_rose = -1;
        bit pd_high = 1'b0, pd_after = 1'b0;
        for (int count = 0; count < HOLD_TICKS + SETTLE_TICKS + 100; count++) begin
            @(posedge clk) #1;
            if (taken < 0 && powered_seen === 1'b1 && vdda_seen === 1'b1) taken = count;
            if (pd === 1'b1) pd_high = 1'b1;
            if (taken >= 0 && pd === 1'b1) pd_after = 1'b1;
            if (tap_left < 0 && g10 === 1'b0 && g20 === 1'b0) tap_left = count;
            if (hold_closed < 0 && hold_n === 1'b0) hold_closed = count;
            if (hold_closed >= 0 && hold_opened < 0 && hold_n === 1'b1) hold_opened = count;
            if (hold_opened >= 0 && tap_joined < 0 && (g10 === 1'b1 || g20 === 1'b1)) tap_joined = count;
            if (ready_rose < 0 && ready === 1'b1) ready_rose = count;
        end
        $display("%s: taken in on tick %0d, VI held from tick %0d, HOLD_N rose on tick %0d, the tap joined on tick %0d, READY rose on tick %0d",
                 what, taken, hold_closed, hold_opened, tap_joined, ready_rose);
        if (line == VDDA_LINE)
            check(!pd_high, "PD high while VDDA_OK held the loop");
        else
            check(taken >= 0 && taken <= 3 && !pd_after, $sformatf("PD not low from the edge that took in %s", line_name(line)));
        check(tap_left >= 0 && tap_left <= taken + 1 && hold_closed <= tap_left + 1, "the tap not off and VI not held first in the wake");
        check(taken >= 0 && hold_opened - taken >= 96 && hold_opened - taken <= 98, "HOLD_N not low for 96 ticks after the wake");
        check(tap_joined == hold_opened + 1, "the tap did not join FB a tick after the hold opened");
        check(ready_rose - hold_opened == SETTLE_TICKS, "READY did not rise SETTLE_TICKS after the hold opened");
        check(gain ? (g20 === 1'b1 && g10 === 1'b0) : (g10 === 1'b1 && g20 === 1'b0), "wrong tap after the wake");
    endtask

    // the mode, the output and OUT while READY is high, once the loop is back
    task automatic expect_running(input real signal, input string what);
        real measured;
        expect_mode(test);
        expect_output(signal, what, measured);
        judge_tracking(measured, what);
    endtask

    // a wake by a line, then the mode, the output and OUT while READY is high
    task automatic expect_wake(input int line, input real signal);
        string what = $sformatf("wake by %s at gain %0d", line_name(line), gain ? 20 : 10);
        start_tracking();
        @(posedge clk) #10 drive(line, 1'b1);
        expect_restart(line, what);
        expect_running(signal, what);
    endtask

    // EN falls with the loop running and rises again after `low` ticks, so the wake is taken in on
    // that edge of the power-down's order
    task automatic expect_early_wake(input int low, input real signal);
        string what = $sformatf("wake %0d edges into the power-down", low);
        check(ready === 1'b1, {"READY low before the ", what});
        start_tracking();
        @(posedge clk) #10 en = 1'b0;
        repeat (low) @(posedge clk);
        #10 en = 1'b1;
        expect_restart(EN_LINE, what);
        expect_running(signal, what);
    endtask

    // EN falls with the loop running, and reset is asserted between clock edges `into` edges after
    // the edge that took EN in: B, the taps and the hold switch fall at once, PD follows EN, and A
    // comes on after a gap. The reset is released in power-down and EN raised after it.
    task automatic expect_reset_in_power_down(input int into, input real signal);
        string what = $sformatf("reset %0d edges into the power-down", into);
        check(ready === 1'b1, {"READY low before the ", what});
        @(posedge clk) #10 en = 1'b0;
        repeat (2 + into) @(posedge clk);
        #30 rst_n = 1'b0;
        #0.5 check(phb === 1'b0 && g10 === 1'b0 && g20 === 1'b0 && hold_n === 1'b0 && ready === 1'b0,
                   {"B, the taps and VI's hold not at once in the ", what});
        check(pd === 1'b1, {"PD low in the ", what});
        repeat (3) @(posedge clk);
        #1 check(pha === 1'b1 && phb === 1'b0 && pd === 1'b1, {"A not on with PD in the ", what});
        #20 rst_n = 1'b1;
        expect_power_down();
        start_tracking();
        @(posedge clk) #10 en = 1'b1;
        expect_restart(EN_LINE, {"wake after the ", what});
        expect_running(signal, what);
    endtask

    // EN falls near the end of the hold after a wake, `offset` edges from the one on which the loop
    // starts. Before it PD follows EN at once and the hold never opens; from it on, the power-down
    // keeps its order.
    task automatic expect_stop_near_start(input int offset);
        int taken = -1, pd_rose = -1, hold_opened = -1, hold_closed = -1;
        string held = "stayed low";
        @(posedge clk) #10 en = 1'b1;
        do @(posedge clk) #1; while (powered_seen !== 1'b1);
        repeat (HOLD_TICKS - 1 + offset) @(posedge clk);
        #10 en = 1'b0;
        for (int count = 0; count < 2 + TAIL_TICKS + 8; count++) begin
            @(posedge clk) #1;
            if (taken < 0 && powered_seen === 1'b0) taken = count;
            if (pd_rose < 0 && pd === 1'b1) pd_rose = count;
            if (hold_opened < 0 && hold_n === 1'b1) hold_opened = count;
            if (hold_opened >= 0 && hold_closed < 0 && hold_n === 1'b0) hold_closed = count;
        end
        if (hold_opened >= 0)
            held = $sformatf("high for %0d edges", hold_closed - hold_opened);
        $display("power-down %+0d edges from the loop's start: PD rose %0d edges after EN was taken in, HOLD_N %s",
                 offset, pd_rose - taken, held);
        if (offset < 0)
            check(pd_rose == taken && hold_opened < 0, "PD not at once with EN low before the loop started");
        else
            check(pd_rose > taken && hold_opened >= 0 && hold_closed == pd_rose + TAIL_TICKS + 1,
                  "power-down out of order with EN low as the loop started");
        expect_power_down();
    endtask

    // EN rises with reset asserted, and reset is released 0.5 us later: the same hold as a wake,
    // counted from the release
    task automatic expect_wake_with_reset(input real signal);
        int released = -1, hold_opened = -1, ready_rose = -1;
        start_tracking();
        @(posedge clk) #10 en = 1'b1;
        #500 rst_n = 1'b1;
        for (int count = 0; count < HOLD_TICKS + SETTLE_TICKS + 100; count++) begin
            @(posedge clk) #1;
            if (released < 0) released = count;
            if (hold_opened < 0 && hold_n === 1'b1) hold_opened = count;
            if (ready_rose < 0 && ready === 1'b1) ready_rose = count;
        end
        $display("wake with reset: HOLD_N rose %0d ticks after the release, READY %0d ticks after HOLD_N",
                 hold_opened - released, ready_rose - hold_opened);
        check(hold_opened - released >= 96 && hold_opened - released <= 100, "HOLD_N not low for 96 ticks after reset");
        check(ready_rose - hold_opened == SETTLE_TICKS, "READY did not rise SETTLE_TICKS after the hold opened");
        expect_running(signal, "wake with reset");
    endtask

    // a walk that makes every TEST change once
    function automatic logic [1:0] walk(input int step);
        logic [25:0] order = {2'd0, 2'd1, 2'd2, 2'd3, 2'd0, 2'd2, 2'd1, 2'd3, 2'd2, 2'd0, 2'd3, 2'd1, 2'd0};
        return order[2 * (12 - step) +: 2];
    endfunction

    real chopped, frozen_a, frozen_b, settle_20, settle_10;
    int  wake_edges[] = '{1, 2, 3, 10, 17, 18, 19};
    int  reset_edges[] = '{0, 1, 2, 10, 17, 18};
    int  changes_before, hold_opened = -1, ready_rose = -1, line;

    initial begin
        // start-up reset in frozen A
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 armed = 1'b1;
        repeat (8) @(posedge clk);
        check(pha === 1'b1 && phb === 1'b0, "A not on during reset");
        check(hold_n === 1'b0 && g10 === 1'b0 && g20 === 1'b0 && ready === 1'b0, "VI not held during reset");
        #20 rst_n = 1'b1;
        for (int count = 0; count < HOLD_TICKS + SETTLE_TICKS + 100; count++) begin
            @(posedge clk) #1;
            if (hold_opened < 0 && hold_n === 1'b1) hold_opened = count;
            if (ready_rose < 0 && ready === 1'b1) ready_rose = count;
        end
        $display("start: HOLD_N rose on tick %0d after the release, READY on tick %0d", hold_opened, ready_rose);
        check(ready_rose - hold_opened == SETTLE_TICKS, "READY did not rise SETTLE_TICKS after the reset's hold");
        expect_mode(2'b00);

        // chopping over the input and SENSE_N ranges at both gains
        expect_range(0.01, 0.11, "chopping");
        gain = 1'b1;
        expect_range(0.005, 0.055, "gain 20");
        gain = 1'b0;
        test = 2'b00;

        // frozen phases, 50 mV in
        sense_n = 0.0;
        sense_p = 0.05;
        wait_tick(3);
        test = 2'b01;
        expect_output(0.05 + loop.VOS_RAW, "frozen A", frozen_a);
        wait_tick(12);
        test = 2'b10;
        expect_output(0.05 - loop.VOS_RAW, "frozen B", frozen_b);
        $display("nn_logic_tb: vos_raw = %.9e", loop.VOS_RAW);
        $display("nn_logic_tb: frozen_a = %.9e", frozen_a);
        $display("nn_logic_tb: frozen_b = %.9e", frozen_b);

        // every TEST change at every tick, each with READY high before it and back after it
        test = 2'b00;
        wait_ready("frozen B to chopping");
        for (int tick = 0; tick < 16; tick++)
            for (int step = 0; step < 12; step++) begin
                wait_tick(tick);
                check(ready === 1'b1, "READY low before a TEST change");
                #10 test = walk(step + 1);
                repeat (2) @(posedge clk);
                #1 check(ready === 1'b0, "READY high after a TEST change was taken in");
                expect_mode(test);
                wait_ready($sformatf("TEST %b at tick %0d", test, tick));
            end

        // a GAIN change at every tick in every mode
        for (int mode = 0; mode < 4; mode++) begin
            test = mode[1:0];
            wait_ready($sformatf("TEST %b", test));
            for (int tick = 0; tick < 16; tick++)
                for (int high = 1; high >= 0; high--) begin
                    changes_before = gain_changes;
                    wait_tick(tick);
                    check(ready === 1'b1, "READY low before a GAIN change");
                    #10 gain = high[0];
                    repeat (2) @(posedge clk);
                    #1 check(ready === 1'b0, "READY high after a GAIN change was taken in");
                    repeat (6) @(posedge clk);
                    check(gain_changes == changes_before + 1 && (high ? g20 === 1'b1 : g10 === 1'b1), "the taps did not follow GAIN");
                    expect_mode(mode[1:0]);
                    wait_ready($sformatf("GAIN %b at tick %0d in TEST %b", gain, tick, test));
                end
        end

        // settling after a GAIN change at the top of the gain-20 range
        test = 2'b00;
        sense_n = 0.0;
        sense_p = 0.055;
        expect_output(0.055, "gain 10 before the change", chopped);
        expect_gain_step(1'b1, settle_20);
        expect_gain_step(1'b0, settle_10);
        $display("nn_logic_tb: settle_gain_20_us = %.3f, settle_gain_10_us = %.3f", settle_20 * 1e-3, settle_10 * 1e-3);

        // power-down in every mode at both gains, then the wake at both gains
        expect_sleep(EN_LINE);
        for (int mode = 0; mode < 4; mode++)
            for (int high = 0; high < 2; high++) begin
                #10 test = mode[1:0];
                gain = high[0];
                repeat (4) @(posedge clk);
                expect_power_down();
            end
        test = 2'b00;
        sense_p = 0.03;
        expect_wake(EN_LINE, 0.03);
        expect_sleep(EN_LINE);
        gain = 1'b0;
        repeat (4) @(posedge clk);
        expect_power_down();
        sense_p = 0.08;
        expect_wake(EN_LINE, 0.08);

        // VDDL_OK low powers down as EN low does, here from frozen B at gain 20
        test = 2'b10;
        gain = 1'b1;
        wait_ready("frozen B at gain 20");
        expect_sleep(VDDL_LINE);
        repeat (4) @(posedge clk);
        expect_power_down();
        test = 2'b00;
        sense_p = 0.05;
        expect_wake(VDDL_LINE, 0.05);

        // VDDA_OK low holds VI with PD low in every mode at both gains, and PD still follows EN
        expect_sleep(VDDA_LINE);
        for (int mode = 0; mode < 4; mode++)
            for (int high = 0; high < 2; high++) begin
                #10 test = mode[1:0];
                gain = high[0];
                repeat (4) @(posedge clk);
                expect_vdda_hold();
            end
        test = 2'b00;
        gain = 1'b0;
        expect_vi_held();
        @(posedge clk) #10 en = 1'b0;
        repeat (4) @(posedge clk);
        expect_power_down();
        @(posedge clk) #10 en = 1'b1;
        repeat (4) @(posedge clk);
        expect_vdda_hold();
        sense_p = 0.06;
        expect_wake(VDDA_LINE, 0.06);

        // power-down at every tick of the chop period and from both frozen phases, by EN and VDDL_OK
        // in turn, with GAIN and then TEST changed while the amplifier is down
        for (int index = 0; index < 20; index++) begin
            line = index % 4 < 2 ? EN_LINE : VDDL_LINE;
            if (index < 16)
                wait_tick(index);
            expect_sleep(line);
            expect_power_down();
            gain = !gain;
            test = index < 15 ? 2'b00 : index < 17 ? 2'b01 : 2'b10;
            @(posedge clk) #10 drive(line, 1'b1);
            expect_restart(line, $sformatf("wake by %s at gain %0d in TEST %b", line_name(line), gain ? 20 : 10, test));
            expect_mode(test);
        end
        test = 2'b00;
        gain = 1'b0;
        wait_ready("chopping at gain 10");

        // VDDL_OK falls and EN rises while the amplifier is down, so PD stays high until both are up
        expect_sleep(EN_LINE);
        expect_power_down();
        @(posedge clk) #10 vddl_ok = 1'b0;
        expect_power_down();
        @(posedge clk) #10 en = 1'b1;
        expect_power_down();
        @(posedge clk) #10 vddl_ok = 1'b1;
        expect_restart(VDDL_LINE, "wake by VDDL_OK after EN");

        // EN low around the loop's start after a wake
        expect_sleep(EN_LINE);
        expect_power_down();
        for (int offset = -2; offset <= 2; offset++)
            expect_stop_near_start(offset);
        @(posedge clk) #10 en = 1'b1;
        expect_restart(EN_LINE, "wake after the power-downs near the start");

        // a wake and a reset at several edges of the power-down's order
        sense_p = 0.02;
        foreach (wake_edges[index]) begin
            expect_early_wake(wake_edges[index], sense_p);
            sense_p += 0.012;
        end
        foreach (reset_edges[index]) begin
            expect_reset_in_power_down(reset_edges[index], sense_p);
            sense_p -= 0.012;
        end

        // a reset asserted in power-down and released after the wake, at the bottom of the range
        expect_sleep(EN_LINE);
        repeat (4) @(posedge clk);
        #10 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        expect_power_down();
        sense_n = -0.05;
        sense_p = -0.04;
        expect_wake_with_reset(0.01);

        $display("READY rose %0d times, each SETTLE_TICKS after the hold or a mode change", ready_rises);
        check(ready_rises > 16 * 12 + 4 * 32, "READY rose too few times");
        $display("nn_logic_tb: checks = %0d, failures = %0d", checks + monitor.checks, failures + monitor.failures);
        $finish;
    end

endmodule
