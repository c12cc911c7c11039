// Self-checking testbench of nn_clock: period and duty in chopping, no overlap and a whole
// gap tick at every phase change, PHC steady while a phase is on, every TEST change at every
// tick, and reset asserted at each of the 16 ticks. Any X after reset counts as a failure.
`timescale 1ns / 1ps

module nn_clock_tb;

    localparam real TICK = 125.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] test = 2'b00;
    logic       pha, phb, phc;

    int checks = 0;
    int failures = 0;
    bit armed = 1'b0;

    nn_clock dut (.CLK(clk), .RST_N(rst_n), .TEST(test), .PHA(pha), .PHB(phb), .PHC(phc));

    always #(TICK / 2) clk = ~clk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0.1f ns: %s (A=%b B=%b C=%b TEST=%b)", $realtime, what, pha, phb, phc, test);
        end
    endtask

    // monitors: overlap, gaps, PHC, unknowns
    realtime a_fell = -1e9, b_fell = -1e9, a_rose = -1e9, b_rose = -1e9;

    always @(pha or phb) if (armed) check(!(pha === 1'b1 && phb === 1'b1), "phases overlap");

    always @(posedge pha) begin
        a_rose = $realtime;
        if (armed) check(a_rose - b_fell >= TICK - 0.01, "A rose less than a tick after B fell");
    end
    always @(posedge phb) begin
        b_rose = $realtime;
        if (armed) check(b_rose - a_fell >= TICK - 0.01, "B rose less than a tick after A fell");
    end
    always @(negedge pha) a_fell = $realtime;
    always @(negedge phb) b_fell = $realtime;

    always @(phc) if (armed) check(pha === 1'b0 && phb === 1'b0, "PHC changed while a phase was on");

    always @(clk) if (armed) begin
        check((^{pha, phb, phc}) !== 1'bx, "unknown output");
        if (pha === 1'b1) check(phc === 1'b1, "PHC low in phase A");
        if (phb === 1'b1) check(phc === 1'b0, "PHC high in phase B");
    end

    // steady-state checks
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

    initial begin
        // start-up reset
        #30 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 armed = 1'b1;
        check(pha === 1'b1 || dut.in_reset === 1'b1, "reset state");
        repeat (4) @(posedge clk);
        check(pha === 1'b1 && phb === 1'b0, "A not on during reset");
        #20 rst_n = 1'b1;
        expect_mode(2'b00);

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

        // reset asserted in each tick, in chopping and in both frozen phases
        for (int mode = 0; mode < 3; mode++)
            for (int tick = 0; tick < 16; tick++) begin
                realtime asserted;
                test = mode[1:0];
                repeat (40) @(posedge clk);
                wait_tick(tick);
                #30 rst_n = 1'b0;
                asserted = $realtime;
                #0.5 check(phb === 1'b0, "B did not fall at once on reset");
                repeat (4) @(posedge clk);
                #1 check(pha === 1'b1 && phb === 1'b0, "A not on during reset");
                check(a_rose <= asserted || a_rose - asserted >= TICK - 30.01, "A rose without a gap after reset");
                check(a_rose <= asserted || a_rose - asserted <= 2 * TICK, "A late after reset");
                #20 rst_n = 1'b1;
                expect_mode(mode[1:0]);
            end

        $display("nn_clock_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0 || checks < 1000) $fatal(1, "nn_clock_tb failed");
        $finish;
    end

endmodule
