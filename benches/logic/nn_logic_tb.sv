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
    localparam real LIMIT = 40e6;

    // OUT after a GAIN change, sampled every 100 ns
    localparam int  TRACE = 4000;
    localparam int  FINAL = 200;
    localparam real BAND = 0.5e-3;
    localparam real SETTLE_LIMIT = 300e3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] test = 2'b00;
    logic       en = 1'b1, gain = 1'b0;
    logic       pha, phb, phc, pd, hold_n, g10, g20;
    real        sense_p = 0.05, sense_n = 0.0;
    real        out, vi;

    int checks = 0;
    int failures = 0;
    bit armed = 1'b0;

    nn_clock dut (.CLK(clk), .RST_N(rst_n), .TEST(test), .EN(en), .GAIN(gain), .PHA(pha), .PHB(phb),
                  .PHC(phc), .PD(pd), .HOLD_N(hold_n), .G10(g10), .G20(g20));

    // No charge is injected here, so the model can take 5 ns steps, which keeps the bench under a
    // minute. The step must not divide 62.5 ns, or the edges of A and B would fall on model steps.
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
                $display("FAIL at %0.1f ns: %s (A=%b B=%b C=%b PD=%b HOLD_N=%b G10=%b G20=%b TEST=%b GAIN=%b EN=%b)",
                         $realtime, what, pha, phb, phc, pd, hold_n, g10, g20, test, gain, en);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // monitors: overlap, gaps, PHC, taps, unknowns
    realtime a_fell = -1e9, b_fell = -1e9, a_rose = -1e9, b_rose = -1e9;

    always @(pha or phb) if (armed) check(!(pha === 1'b1 && phb === 1'b1), "phases overlap");

    // Each rise is judged a picosecond late, so that a fall of the other phase in the same time
    // step has been recorded whichever order the simulator runs them in.
    always @(posedge pha) begin
        a_rose = $realtime;
        #0.001 if (armed) check(a_rose - b_fell >= TICK - 0.01, "A rose less than a tick after B fell");
    end
    always @(posedge phb) begin
        b_rose = $realtime;
        #0.001 if (armed) check(b_rose - a_fell >= TICK - 0.01, "B rose less than a tick after A fell");
    end
    always @(negedge pha) a_fell = $realtime;
    always @(negedge phb) b_fell = $realtime;

    always @(phc) if (armed) check(pha === 1'b0 && phb === 1'b0, "PHC changed while a phase was on");

    always @(clk) if (armed) begin
        check((^{pha, phb, phc, pd, hold_n, g10, g20}) !== 1'bx, "unknown output");
        if (pha === 1'b1) check(phc === 1'b1, "PHC low in phase A");
        if (phb === 1'b1) check(phc === 1'b0, "PHC high in phase B");
        check(!(g10 === 1'b1 && g20 === 1'b1), "G10 and G20 both on");
        if (hold_n === 1'b0) check(g10 === 1'b0 && g20 === 1'b0, "a tap on while VI is held");
    end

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
        check($realtime - b_rose > 874.9 && $realtime - b_rose < 875.1, "B high time is not 875 ns");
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

    // power-down: every output in its defined state and OUT on VSS
    task automatic expect_power_down;
        repeat (8) begin
            @(posedge clk) #1;
            check(pha === 1'b1 && phb === 1'b0 && phc === 1'b1, "phases not held in A in power-down");
            check(pd === 1'b1 && hold_n === 1'b0 && g10 === 1'b0 && g20 === 1'b0, "modes wrong in power-down");
            check(out == 0.0, $sformatf("OUT at %.6f V in power-down", out));
        end
    endtask

    // EN falls: the tap leaves FB a tick before the hold switch closes
    task automatic expect_sleep;
        int tap_left = -1, hold_closed = -1;
        @(posedge clk) #10 en = 1'b0;
        for (int count = 0; count < 8; count++) begin
            @(posedge clk) #1;
            if (tap_left < 0 && g10 === 1'b0 && g20 === 1'b0) tap_left = count;
            if (hold_closed < 0 && hold_n === 1'b0) hold_closed = count;
        end
        check(tap_left >= 0 && hold_closed == tap_left + 1, "the hold switch did not close a tick after the tap left FB");
    endtask

    // EN rises: PD falls, VI is held for 96 ticks, the hold opens a tick before the tap joins
    task automatic expect_wake(input real signal);
        int pd_fell = -1, hold_opened = -1, tap_joined = -1;
        real measured;
        @(posedge clk) #10 en = 1'b1;
        for (int count = 0; count < 200; count++) begin
            @(posedge clk) #1;
            if (pd_fell < 0 && pd === 1'b0) pd_fell = count;
            if (hold_opened < 0 && hold_n === 1'b1) hold_opened = count;
            if (tap_joined < 0 && (g10 === 1'b1 || g20 === 1'b1)) tap_joined = count;
        end
        $display("wake at gain %0d: PD fell on tick %0d, HOLD_N rose on tick %0d, the tap joined on tick %0d",
                 gain ? 20 : 10, pd_fell, hold_opened, tap_joined);
        check(pd_fell >= 0 && pd_fell <= 3, "PD did not fall within 3 ticks of EN");
        check(hold_opened - pd_fell >= 96 && hold_opened - pd_fell <= 98, "HOLD_N not low for 96 ticks after PD fell");
        check(tap_joined == hold_opened + 1, "the tap did not join FB a tick after the hold opened");
        check(gain ? (g20 === 1'b1 && g10 === 1'b0) : (g10 === 1'b1 && g20 === 1'b0), "wrong tap after the wake");
        expect_mode(test);
        expect_output(signal, $sformatf("wake at gain %0d", gain ? 20 : 10), measured);
    endtask

    // EN rises with reset asserted, and reset is released 0.5 us later: the same hold as a wake,
    // counted from the release
    task automatic expect_wake_with_reset(input real signal);
        int released = -1, hold_opened = -1;
        real measured;
        @(posedge clk) #10 en = 1'b1;
        #500 rst_n = 1'b1;
        for (int count = 0; count < 200; count++) begin
            @(posedge clk) #1;
            if (released < 0) released = count;
            if (hold_opened < 0 && hold_n === 1'b1) hold_opened = count;
        end
        $display("wake with reset: HOLD_N rose %0d ticks after the release", hold_opened - released);
        check(hold_opened - released >= 96 && hold_opened - released <= 100, "HOLD_N not low for 96 ticks after reset");
        expect_mode(test);
        expect_output(signal, "wake with reset", measured);
    endtask

    real chopped, frozen_a, frozen_b, settle_20, settle_10;
    int  changes_before;

    initial begin
        // start-up reset in frozen A
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 armed = 1'b1;
        repeat (8) @(posedge clk);
        check(pha === 1'b1 && phb === 1'b0, "A not on during reset");
        check(hold_n === 1'b0 && g10 === 1'b0 && g20 === 1'b0, "VI not held during reset");
        #20 rst_n = 1'b1;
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

        // every TEST change at every tick
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                for (int tick = 0; tick < 16; tick++) begin
                    if (from == to) continue;
                    test = from[1:0];
                    repeat (20) @(posedge clk);
                    wait_tick(tick);
                    #10 test = to[1:0];
                    expect_mode(to[1:0]);
                end

        // a GAIN change at every tick in every mode
        for (int mode = 0; mode < 4; mode++)
            for (int tick = 0; tick < 16; tick++)
                for (int high = 1; high >= 0; high--) begin
                    changes_before = gain_changes;
                    test = mode[1:0];
                    repeat (20) @(posedge clk);
                    wait_tick(tick);
                    #10 gain = high[0];
                    repeat (8) @(posedge clk);
                    check(gain_changes == changes_before + 1 && (high ? g20 === 1'b1 : g10 === 1'b1), "the taps did not follow GAIN");
                    expect_mode(mode[1:0]);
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
        expect_sleep();
        for (int mode = 0; mode < 4; mode++)
            for (int high = 0; high < 2; high++) begin
                #10 test = mode[1:0];
                gain = high[0];
                repeat (4) @(posedge clk);
                expect_power_down();
            end
        test = 2'b00;
        sense_p = 0.03;
        expect_wake(0.03);
        expect_sleep();
        gain = 1'b0;
        repeat (4) @(posedge clk);
        expect_power_down();
        sense_p = 0.08;
        expect_wake(0.08);

        // a reset asserted in power-down and released after the wake, at the bottom of the range
        expect_sleep();
        repeat (4) @(posedge clk);
        #10 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        expect_power_down();
        sense_n = -0.05;
        sense_p = -0.04;
        expect_wake_with_reset(0.01);

        $display("nn_logic_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

endmodule
