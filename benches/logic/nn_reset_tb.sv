// Reset test of nn_clock in every TEST mode, at both gains, in power-down, with VDDA_OK low and in
// the order of a power-down
`timescale 1ns / 1ps

// one copy of nn_clock held in one mode, with its own monitors and counts
module nn_reset_watch #(
    parameter logic [1:0] MODE = 2'b00,
    parameter bit         GAIN = 1'b0,
    parameter bit         EN = 1'b1,
    parameter bit         VDDA_OK = 1'b1,
    parameter bit         VDDL_OK = 1'b1
) (
    input logic clk,
    input logic rst_n
);

    localparam int  HOLD_TICKS = 96;
    localparam int  SETTLE_TICKS = 512;
    localparam bit  POWERED = EN && VDDL_OK;
    localparam bit  AWAKE = POWERED && VDDA_OK;

    logic pha, phb, phc, pd, hold_n, g10, g20, ready;

    int checks = 0;
    int failures = 0;
    int ready_resets = 0;
    bit ready_before = 1'b0;

    nn_clock dut (.CLK(clk), .RST_N(rst_n), .TEST(MODE), .EN(EN), .GAIN(GAIN), .VDDA_OK(VDDA_OK), .VDDL_OK(VDDL_OK),
                  .PHA(pha), .PHB(phb), .PHC(phc), .PD(pd), .HOLD_N(hold_n), .G10(g10), .G20(g20), .READY(ready));

    // phase and tap monitors
    nn_clock_checks monitor (
        .clk(clk), .armed(1'b1), .rst_n(rst_n), .test(MODE), .gain(GAIN), .en(EN), .vdda_ok(VDDA_OK), .vddl_ok(VDDL_OK),
        .pha(pha), .phb(phb), .phc(phc), .pd(pd), .hold_n(hold_n), .g10(g10), .g20(g20), .ready(ready),
        .running(dut.running), .powered_seen(POWERED));

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 10)
                $display({"FAIL at %0.1f ns, TEST=%b GAIN=%b EN=%b VDDA_OK=%b VDDL_OK=%b: %s ",
                          "(A=%b B=%b C=%b PD=%b HOLD_N=%b G10=%b G20=%b READY=%b)"}, $realtime, MODE, GAIN, EN,
                         VDDA_OK, VDDL_OK, what, pha, phb, phc, pd, hold_n, g10, g20, ready);
        end
    endtask

    // READY against the lines and the hold
    always @(clk) begin
        if (!AWAKE) check(ready !== 1'b1, "READY high while the loop is stopped");
        if (ready === 1'b1) check(hold_n === 1'b1 && pd === 1'b0, "READY high while VI is held");
    end

    always @(posedge clk) ready_before <= (ready === 1'b1);

    // VDDA_OK low: VI held as in power-down, with PD low
    function automatic bit held_with_vdda_low();
        return pha === 1'b1 && phb === 1'b0 && phc === 1'b1 && pd === 1'b0 && hold_n === 1'b0 && g10 === 1'b0
               && g20 === 1'b0 && ready === 1'b0;
    endfunction

    // in reset: B, the taps, the hold switch's HOLD_N and READY fall at once, A is on after a gap
    always @(negedge rst_n) begin
        if (ready_before) ready_resets++;
        #0.5 check(phb === 1'b0, "B did not fall at once on reset");
        check(hold_n === 1'b0 && g10 === 1'b0 && g20 === 1'b0, "VI not held at once on reset");
        check(ready === 1'b0, "READY did not fall at once on reset");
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
        a_before = monitor.a_rises;
        b_before = monitor.b_rises;
        repeat (32) begin
            @(posedge clk) #1;
            if (!POWERED) begin
                check(monitor.powered_down(), "not powered down after reset with EN or VDDL_OK low");
            end else if (!VDDA_OK) begin
                check(held_with_vdda_low(), "VI not held after reset with VDDA_OK low");
            end else begin
                check(pd === 1'b0 && hold_n === 1'b1, "VI still held after reset");
                check(GAIN ? (g20 === 1'b1 && g10 === 1'b0) : (g10 === 1'b1 && g20 === 1'b0), "wrong tap after reset");
                if (MODE == 2'b01) check(pha === 1'b1 && phb === 1'b0, "not frozen in A after reset");
                if (MODE == 2'b10) check(pha === 1'b0 && phb === 1'b1, "not frozen in B after reset");
            end
        end
        if (AWAKE && (MODE == 2'b00 || MODE == 2'b11))
            check(monitor.a_rises - a_before == 2 && monitor.b_rises - b_before == 2, "not chopping after reset");
    end

    // after the release: READY rises SETTLE_TICKS after the hold opens, or never with the loop stopped
    always @(posedge rst_n) begin
        int hold_opened, ready_rose;
        hold_opened = -1;
        ready_rose = -1;
        for (int count = 0; count < HOLD_TICKS + SETTLE_TICKS + 40 && rst_n === 1'b1; count++) begin
            @(posedge clk) #1;
            if (hold_opened < 0 && hold_n === 1'b1) hold_opened = count;
            if (ready_rose < 0 && ready === 1'b1) ready_rose = count;
        end
        if (AWAKE)
            check(hold_opened >= 0 && ready_rose - hold_opened == SETTLE_TICKS,
                  "READY did not rise SETTLE_TICKS after the hold opened");
        else
            check(ready_rose < 0, "READY rose with the loop stopped");
    end

endmodule

// one copy of nn_clock taken down from a running loop, with reset asserted and EN raised again at
// each edge of the power-down's order, and taken down while it does not run
module nn_power_down_watch (
    input logic clk
);

    localparam int  HOLD_TICKS = 96;
    localparam int  TAIL_TICKS = 16;
    // from the edge that takes EN in to the one after the hold switch closes
    localparam int  ORDER = 2 + TAIL_TICKS + 2;

    logic rst_n = 1'b0, en = 1'b1, gain = 1'b0, vdda_ok = 1'b1;
    logic pha, phb, phc, pd, hold_n, g10, g20, ready;

    int checks = 0;
    int failures = 0;
    bit finished = 1'b0;

    nn_clock dut (.CLK(clk), .RST_N(rst_n), .TEST(2'b00), .EN(en), .GAIN(gain), .VDDA_OK(vdda_ok), .VDDL_OK(1'b1),
                  .PHA(pha), .PHB(phb), .PHC(phc), .PD(pd), .HOLD_N(hold_n), .G10(g10), .G20(g20), .READY(ready));

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 10)
                $display("FAIL at %0.1f ns, power-down order: %s (A=%b B=%b C=%b PD=%b HOLD_N=%b G10=%b G20=%b READY=%b EN=%b RST_N=%b)",
                         $realtime, what, pha, phb, phc, pd, hold_n, g10, g20, ready, en, rst_n);
        end
    endtask

    // phase and tap monitors, and the power-down's order with EN through two flops as in nn_clock
    logic powered_meta = 1'b1, powered_seen = 1'b1;

    always @(posedge clk) begin
        powered_meta <= en;
        powered_seen <= powered_meta;
    end

    nn_clock_checks #(.ORDER(1'b1), .ORDER_READY(1'b1)) monitor (
        .clk(clk), .armed(1'b1), .rst_n(rst_n), .test(2'b00), .gain(gain), .en(en), .vdda_ok(vdda_ok), .vddl_ok(1'b1),
        .pha(pha), .phb(phb), .phc(phc), .pd(pd), .hold_n(hold_n), .g10(g10), .g20(g20), .ready(ready),
        .running(dut.running), .powered_seen(powered_seen));

    // EN has just risen: PD low from the edge that takes it in, the tap off and VI held first, the
    // hold open 96 ticks later and the tap a tick after it, with B off until then
    task automatic expect_restart(input string what);
        int taken = -1, tap_left = -1, hold_closed = -1, hold_opened = -1, tap_joined = -1;
        bit pd_after = 1'b0, b_on = 1'b0;
        for (int count = 0; count < HOLD_TICKS + 8 && tap_joined < 0; count++) begin
            @(posedge clk) #1;
            if (taken < 0 && powered_seen === 1'b1) taken = count;
            if (taken >= 0 && pd === 1'b1) pd_after = 1'b1;
            if (tap_left < 0 && g10 === 1'b0 && g20 === 1'b0) tap_left = count;
            if (hold_closed < 0 && hold_n === 1'b0) hold_closed = count;
            if (hold_closed >= 0 && hold_opened < 0 && hold_n === 1'b1) hold_opened = count;
            if (hold_opened < 0 && phb === 1'b1) b_on = 1'b1;
            if (hold_opened >= 0 && tap_joined < 0 && (g10 === 1'b1 || g20 === 1'b1)) tap_joined = count;
        end
        check(taken >= 0 && !pd_after, {"PD not low from the edge that took in ", what});
        check(tap_left >= 0 && tap_left <= taken + 1 && hold_closed >= 0 && hold_closed <= tap_left + 1,
              {"the tap not off and VI not held first in ", what});
        check(hold_opened - taken >= 96 && hold_opened - taken <= 98 && tap_joined == hold_opened + 1,
              {"VI not held for 96 ticks in ", what});
        check(!b_on, {"B on before the hold opened in ", what});
    endtask

    // EN falls with the loop not running: PD on the edge that takes it in
    task automatic expect_at_once(input string what);
        @(posedge clk) #10 en = 1'b0;
        repeat (2) @(posedge clk);
        #1 check(powered_seen === 1'b0 && pd === 1'b1, {"PD not at once with EN low ", what});
        repeat (4) @(posedge clk);
        #1 check(monitor.powered_down(), {"not powered down with EN low ", what});
    endtask

    initial begin
        // power-up in reset
        repeat (8) @(posedge clk);
        #20 rst_n = 1'b1;
        expect_restart("the first release");

        // reset at each edge of the order, with CLK high and with CLK low, released with EN low
        for (int half = 0; half < 2; half++)
            for (int into = 0; into <= ORDER; into++) begin
                repeat (into % 16) @(posedge clk);
                @(posedge clk) #10 en = 1'b0;
                repeat (2 + into) @(posedge clk);
                #(half == 0 ? 30.0 : 90.0) rst_n = 1'b0;
                #0.5 check(phb === 1'b0 && g10 === 1'b0 && g20 === 1'b0 && hold_n === 1'b0 && ready === 1'b0,
                           "B, the taps and VI's hold not at once on reset in the power-down");
                check(pd === 1'b1, "PD low on reset in the power-down");
                repeat (3) @(posedge clk);
                #1 check(pha === 1'b1 && phb === 1'b0 && pd === 1'b1, "A not on with PD in reset");
                #20 rst_n = 1'b1;
                repeat (8) begin
                    @(posedge clk) #1;
                    check(monitor.powered_down(), "not powered down after the reset's release with EN low");
                end
                gain = !gain;
                @(posedge clk) #10 en = 1'b1;
                expect_restart($sformatf("the wake after a reset %0d edges into the power-down", into));
            end

        // EN low for 1 to ORDER ticks, so the wake is taken in at each edge of the order
        for (int low = 1; low <= ORDER; low++) begin
            repeat (low % 16) @(posedge clk);
            @(posedge clk) #10 en = 1'b0;
            repeat (low) @(posedge clk);
            #10 en = 1'b1;
            gain = !gain;
            expect_restart($sformatf("a wake %0d edges into the power-down", low));
        end

        // EN falls in reset, in the hold count after a reset and after a wake, and with VDDA_OK low
        repeat (5) @(posedge clk);
        #10 rst_n = 1'b0;
        expect_at_once("in reset");
        #20 rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #1 check(monitor.powered_down(), "not powered down after the reset's release with EN low");
        @(posedge clk) #10 en = 1'b1;
        expect_restart("the wake after EN fell in reset");

        #10 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (40) @(posedge clk);
        expect_at_once("in the hold after a reset");
        @(posedge clk) #10 en = 1'b1;
        repeat (40) @(posedge clk);
        expect_at_once("in the hold after a wake");
        @(posedge clk) #10 en = 1'b1;
        expect_restart("the wake after EN fell in the hold");

        @(posedge clk) #10 vdda_ok = 1'b0;
        repeat (6) @(posedge clk);
        expect_at_once("with VDDA_OK low");
        @(posedge clk) #10 en = 1'b1;
        repeat (4) @(posedge clk);
        #1 check(pd === 1'b0 && hold_n === 1'b0, "PD high or VI not held with VDDA_OK low after the wake");
        @(posedge clk) #10 vdda_ok = 1'b1;
        repeat (HOLD_TICKS + 8) @(posedge clk);
        #1 check(hold_n === 1'b1 && (g10 === 1'b1 || g20 === 1'b1), "the loop did not start after VDDA_OK rose");

        finished = 1'b1;
    end

endmodule

module nn_reset_tb;

    localparam real TICK = 125.0;
    localparam int  HOLD_TICKS = 96;
    localparam int  SETTLE_TICKS = 512;
    localparam real LIMIT = 5e6;

    logic clk = 1'b0;
    logic rst_n;

    int   checks = 0, failures = 0, unknowns = 0, ready_resets = 0;
    event done;

    // every TEST mode at both gains with all lines high, then with EN, VDDA_OK and VDDL_OK low in turn
    for (genvar index = 0; index < 32; index++) begin : watch
        nn_reset_watch #(.MODE(index % 4), .GAIN(index / 4 % 2), .EN(index / 8 != 1), .VDDA_OK(index / 8 != 2),
                         .VDDL_OK(index / 8 != 3)) watcher (.clk(clk), .rst_n(rst_n));

        always @(done) begin
            checks += watcher.checks + watcher.monitor.checks;
            failures += watcher.failures + watcher.monitor.failures;
            unknowns += watcher.monitor.unknowns;
            ready_resets += watcher.ready_resets;
        end
    end

    nn_power_down_watch power_down (.clk(clk));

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
        repeat (64 + HOLD_TICKS + SETTLE_TICKS) @(posedge clk);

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
                repeat (64 + HOLD_TICKS + SETTLE_TICKS) @(posedge clk);
            end

        wait (power_down.finished);
        -> done;
        // every reset but the first comes with READY high in each of the 8 watchers with all lines high
        #1 if (ready_resets != 32 * 8) begin
            failures++;
            $display("FAIL: READY was high at %0d resets, %0d expected", ready_resets, 32 * 8);
        end
        checks += power_down.checks + power_down.monitor.checks;
        failures += power_down.failures + power_down.monitor.failures;
        unknowns += power_down.monitor.unknowns;
        $display("nn_reset_tb: checks = %0d, failures = %0d, unknown_outputs = %0d", checks, failures, unknowns);
        $finish;
    end

endmodule
