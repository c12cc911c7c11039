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
    localparam real LIMIT = 20e6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] test = 2'b00;
    logic       pha, phb, phc;
    real        sense_p = 0.05, sense_n = 0.0;
    real        out, vi;

    int checks = 0;
    int failures = 0;
    bit armed = 1'b0;

    nn_clock dut (.CLK(clk), .RST_N(rst_n), .TEST(test), .PHA(pha), .PHB(phb), .PHC(phc));

    nn_model #(.VOS_RAW(VOS_RAW), .VOS_RES(VOS_RES)) loop (
        .sense_p(sense_p), .sense_n(sense_n), .pha(pha), .phb(phb), .phc(phc), .out(out), .vi(vi));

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
                $display("FAIL at %0.1f ns: %s (A=%b B=%b C=%b TEST=%b)", $realtime, what, pha, phb, phc, test);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // monitors: overlap, gaps, PHC, unknowns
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
        check((^{pha, phb, phc}) !== 1'bx, "unknown output");
        if (pha === 1'b1) check(phc === 1'b1, "PHC low in phase A");
        if (phb === 1'b1) check(phc === 1'b0, "PHC high in phase B");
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

    task automatic expect_output(input real signal, input string what, output real measured);
        real expected;
        settled_output(measured);
        expected = loop.RATIO * signal;
        $display("%s: SENSE_N %+4.0f mV, input %5.1f mV, error %+.3f uV at the input", what, sense_n * 1e3,
                 (sense_p - sense_n) * 1e3, (measured - expected) / loop.RATIO * 1e6);
        check(magnitude(measured - expected) <= loop.RATIO * residual_bound(expected),
              $sformatf("%s output %.6f V, %.6f V expected", what, measured, expected));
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

    real chopped, frozen_a, frozen_b;

    initial begin
        // start-up reset in frozen A
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 armed = 1'b1;
        repeat (8) @(posedge clk);
        check(pha === 1'b1 && phb === 1'b0, "A not on during reset");
        #20 rst_n = 1'b1;
        expect_mode(2'b00);

        // chopping over the input and SENSE_N ranges, with both chopping codes
        for (int level = 0; level < 3; level++)
            for (int step = 0; step < 5; step++) begin
                sense_n = 0.05 * (level - 1);
                sense_p = sense_n + (level == 1 ? 0.11 - 0.025 * step : 0.01 + 0.025 * step);
                test = (level == 2) ? 2'b11 : 2'b00;
                expect_output(sense_p - sense_n, "chopping", chopped);
            end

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

        $display("nn_logic_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

endmodule
