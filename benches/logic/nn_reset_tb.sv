// Reset test of nn_clock in every TEST mode, at both gains and in power-down
`timescale 1ns / 1ps

// one copy of nn_clock held in one mode, with its own monitors and counts
module nn_reset_watch #(
    parameter logic [1:0] MODE = 2'b00,
    parameter bit         GAIN = 1'b0,
    parameter bit         EN = 1'b1
) (
    input logic clk,
    input logic rst_n
);

    localparam real TICK = 125.0;
    localparam int  HOLD_TICKS = 96;

    logic pha, phb, phc, pd, hold_n, g10, g20;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int a_rises = 0, b_rises = 0;

    nn_clock dut (.CLK(clk), .RST_N(rst_n), .TEST(MODE), .EN(EN), .GAIN(GAIN), .PHA(pha), .PHB(phb), .PHC(phc),
                  .PD(pd), .HOLD_N(hold_n), .G10(g10), .G20(g20));

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 10)
                $display("FAIL at %0.1f ns, TEST=%b GAIN=%b EN=%b: %s (A=%b B=%b C=%b PD=%b HOLD_N=%b G10=%b G20=%b)",
                         $realtime, MODE, GAIN, EN, what, pha, phb, phc, pd, hold_n, g10, g20);
        end
    endtask

    // overlap, gaps and PHC
    realtime a_fell = -1e9, b_fell = -1e9, a_rose, b_rose;

    always @(pha or phb) check(!(pha === 1'b1 && phb === 1'b1), "phases overlap");

    // Each rise is judged a picosecond late, so that a fall of the other phase in the same time
    // step has been recorded whichever order the simulator runs them in.
    always @(posedge pha) begin
        a_rises++;
        a_rose = $realtime;
        #0.001 check(a_rose - b_fell >= TICK - 0.01, "A rose less than a tick after B fell");
    end
    always @(posedge phb) begin
        b_rises++;
        b_rose = $realtime;
        #0.001 check(b_rose - a_fell >= TICK - 0.01, "B rose less than a tick after A fell");
    end
    always @(negedge pha) a_fell = $realtime;
    always @(negedge phb) b_fell = $realtime;

    always @(phc) check(pha !== 1'b1 && phb !== 1'b1, "PHC changed while a phase was on");

    always @(clk) begin
        if (pha === 1'b1) check(phc === 1'b1, "PHC low in phase A");
        if (phb === 1'b1) check(phc === 1'b0, "PHC high in phase B");
        check(!(g10 === 1'b1 && g20 === 1'b1), "G10 and G20 both on");
    end

    // unknown outputs once reset is released
    function automatic int unknown(input logic value);
        return (value !== 1'b0 && value !== 1'b1) ? 1 : 0;
    endfunction

    always @(clk or pha or phb or phc or pd or hold_n or g10 or g20)
        if (rst_n === 1'b1)
            unknowns += unknown(pha) + unknown(phb) + unknown(phc) + unknown(pd) + unknown(hold_n) + unknown(g10)
                      + unknown(g20);

    function automatic bit powered_down();
        return pha === 1'b1 && phb === 1'b0 && phc === 1'b1 && pd === 1'b1 && hold_n === 1'b0 && g10 === 1'b0
               && g20 === 1'b0;
    endfunction

    // in reset: B, the taps and the hold switch's HOLD_N fall at once, A is on after a gap
    always @(negedge rst_n) begin
        #0.5 check(phb === 1'b0, "B did not fall at once on reset");
        check(hold_n === 1'b0 && g10 === 1'b0 && g20 === 1'b0, "VI not held at once on reset");
        repeat (3) @(posedge clk);
        #1 check(pha === 1'b1 && phb === 1'b0, "A not on during reset");
    end

    // after the release: VI held for the wake's count, then the mode's own phases and tap, or
    // power-down throughout
    always @(posedge rst_n) begin
        int a_before, b_before;
        repeat (HOLD_TICKS) begin
            @(posedge clk) #1;
            check(hold_n === 1'b0 && g10 === 1'b0 && g20 === 1'b0, "VI not held after reset");
        end
        repeat (24) @(posedge clk);
        a_before = a_rises;
        b_before = b_rises;
        repeat (32) begin
            @(posedge clk) #1;
            if (!EN) begin
                check(powered_down(), "not powered down after reset with EN low");
            end else begin
                check(pd === 1'b0 && hold_n === 1'b1, "VI still held after reset");
                check(GAIN ? (g20 === 1'b1 && g10 === 1'b0) : (g10 === 1'b1 && g20 === 1'b0), "wrong tap after reset");
                if (MODE == 2'b01) check(pha === 1'b1 && phb === 1'b0, "not frozen in A after reset");
                if (MODE == 2'b10) check(pha === 1'b0 && phb === 1'b1, "not frozen in B after reset");
            end
        end
        if (EN && (MODE == 2'b00 || MODE == 2'b11))
            check(a_rises - a_before == 2 && b_rises - b_before == 2, "not chopping after reset");
    end

endmodule

module nn_reset_tb;

    localparam real TICK = 125.0;
    localparam int  HOLD_TICKS = 96;
    localparam real LIMIT = 2e6;

    logic clk = 1'b0;
    logic rst_n;

    int   checks = 0, failures = 0, unknowns = 0;
    event done;

    // every TEST mode at both gains with EN high, and the same with EN low
    for (genvar index = 0; index < 16; index++) begin : watch
        nn_reset_watch #(.MODE(index % 4), .GAIN(index / 4 % 2), .EN(index < 8)) watcher (.clk(clk), .rst_n(rst_n));

        always @(done) begin
            checks += watcher.checks;
            failures += watcher.failures;
            unknowns += watcher.unknowns;
        end
    end

    always #(TICK / 2) clk = ~clk;

    initial begin
        #(LIMIT);
        $fatal(1, "nn_reset_tb: stopped at the limit of %0.1f ms simulated", LIMIT * 1e-6);
    end

    task automatic wait_tick(input int number);
        do @(posedge clk); while (watch[0].watcher.dut.tick != number[3:0]);
    endtask

    initial begin
        // power-up in reset, from unknown state
        rst_n = 1'b0;
        repeat (8) @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (64 + HOLD_TICKS) @(posedge clk);

        // Reset is asserted at each tick, with CLK high and with CLK low, and released in the other half.
        for (int half = 0; half < 2; half++)
            for (int tick = 0; tick < 16; tick++) begin
                real assert_at, release_at;
                assert_at = half == 0 ? 30.0 : 90.0;
                release_at = half == 0 ? 90.0 : 30.0;
                wait_tick(tick);
                #(assert_at) rst_n = 1'b0;
                repeat (4) @(posedge clk);
                #(release_at) rst_n = 1'b1;
                repeat (64 + HOLD_TICKS) @(posedge clk);
            end

        -> done;
        #1 $display("nn_reset_tb: checks = %0d, failures = %0d, unknown_outputs = %0d", checks, failures, unknowns);
        $finish;
    end

endmodule
