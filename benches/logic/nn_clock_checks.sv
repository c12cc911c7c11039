// Checks on the outputs of one nn_clock, shared by the logic testbenches
`timescale 1ns / 1ps

module nn_clock_checks #(
    // power-down order of a running loop, the lines that its PD check names, and READY judged with
    // B where the bench has no READY model of its own
    parameter bit    ORDER = 1'b0,
    parameter bit    ORDER_READY = 1'b0,
    parameter string ORDER_LINES = "EN"
) (
    input logic       clk,
    // the monitors judge only while armed is high
    input logic       armed,
    input logic       rst_n,
    input logic [1:0] test,
    input logic       gain, en, vdda_ok, vddl_ok,
    input logic       pha, phb, phc, pd, hold_n, g10, g20, ready,
    // nn_clock's running flag, and EN and VDDL_OK through two flops as nn_clock takes them in
    input logic       running,
    input logic       powered_seen
);

    localparam real TICK = 125.0;
    localparam int  TAIL_TICKS = 16;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int a_rises = 0, b_rises = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 10)
                $display({"FAIL at %0.1f ns: %s (A=%b B=%b C=%b PD=%b HOLD_N=%b G10=%b G20=%b READY=%b TEST=%b GAIN=%b ",
                          "EN=%b VDDA_OK=%b VDDL_OK=%b RST_N=%b)"}, $realtime, what, pha, phb, phc, pd, hold_n, g10, g20,
                         ready, test, gain, en, vdda_ok, vddl_ok, rst_n);
        end
    endtask

    // overlap, gaps, PHC and the taps
    realtime a_fell = -1e9, b_fell = -1e9, a_rose = -1e9, b_rose = -1e9;

    always @(pha or phb) if (armed) check(!(pha === 1'b1 && phb === 1'b1), "phases overlap");

    // Each rise is judged a picosecond late, so that a fall of the other phase in the same time
    // step has been recorded whichever order the simulator runs them in.
    always @(posedge pha) begin
        a_rises++;
        a_rose = $realtime;
        #0.001 if (armed) check(a_rose - b_fell >= TICK - 0.01, "A rose less than a tick after B fell");
    end
    always @(posedge phb) begin
        b_rises++;
        b_rose = $realtime;
        #0.001 if (armed) check(b_rose - a_fell >= TICK - 0.01, "B rose less than a tick after A fell");
    end
    always @(negedge pha) a_fell = $realtime;
    always @(negedge phb) b_fell = $realtime;

    always @(phc) if (armed) check(pha === 1'b0 && phb === 1'b0, "PHC changed while a phase was on");

    always @(clk) if (armed) begin
        if (pha === 1'b1) check(phc === 1'b1, "PHC low in phase A");
        if (phb === 1'b1) check(phc === 1'b0, "PHC high in phase B");
        check(!(g10 === 1'b1 && g20 === 1'b1), "G10 and G20 both on");
        if (hold_n === 1'b0) check(g10 === 1'b0 && g20 === 1'b0, "a tap on while VI is held");
    end

    // unknown outputs once reset is released
    function automatic int unknown(input logic value);
        return (value !== 1'b0 && value !== 1'b1) ? 1 : 0;
    endfunction

    always @(clk or pha or phb or phc or pd or hold_n or g10 or g20 or ready)
        if (rst_n === 1'b1)
            unknowns += unknown(pha) + unknown(phb) + unknown(phc) + unknown(pd) + unknown(hold_n) + unknown(g10)
                      + unknown(g20) + unknown(ready);

    function automatic bit powered_down();
        return pha === 1'b1 && phb === 1'b0 && phc === 1'b1 && pd === 1'b1 && hold_n === 1'b0 && g10 === 1'b0
               && g20 === 1'b0 && ready === 1'b0;
    endfunction

    // the power-down's order at every clock edge
    // A power-down taken in while nn_clock's running flag is high keeps PD low until A is on, two
    // edges later after a gap, or one edge later if the loop is taken down on the edge it starts,
    // still in A and before its tap joins. The tap stays on TAIL_TICKS more and the hold switch
    // closes a tick after it. A wake in that order drops PD at once, the tap on the next edge and
    // VI's hold on the one after.
    if (ORDER) begin : order
        logic       powered_last = 1'b0;
        bit         leaving = 1'b0;
        int         edges = 0, entered = 0, pd_edge = 0, woke = -100;
        logic [1:0] taps_kept = 2'b00;

        always @(posedge clk) begin
            #1;
            edges++;
            if (rst_n !== 1'b1) begin
                leaving = 1'b0;
            end else if (powered_seen === 1'b1) begin
                if (leaving)
                    woke = edges;
                leaving = 1'b0;
            end else if (powered_last === 1'b1 && running === 1'b1) begin
                leaving = 1'b1;
                entered = edges;
                taps_kept = {g20, g10};
                pd_edge = edges + (taps_kept == 2'b00 ? 1 : 2);
            end

            if (leaving) begin
                if (ORDER_READY)
                    check(phb === 1'b0 && ready === 1'b0, "B or READY on after the power-down was taken in");
                else
                    check(phb === 1'b0, "B on after the power-down was taken in");
                if (edges == entered + 1 && taps_kept == 2'b00) begin
                    taps_kept = {g20, g10};
                    check(taps_kept != 2'b00, "no tap joined FB in a power-down taken in as the loop started");
                end
                if (edges == entered + 1 && pd_edge == entered + 2)
                    check(pha === 1'b0, "no gap before A in the power-down");
                if (edges >= pd_edge)
                    check(pha === 1'b1, "A off after PD rose");
                if (edges < pd_edge + TAIL_TICKS)
                    check({g20, g10} === taps_kept, "the tap moved before TAIL_TICKS after PD");
                else
                    check(g10 === 1'b0 && g20 === 1'b0, "the tap did not leave TAIL_TICKS after PD");
                check(hold_n === (edges <= pd_edge + TAIL_TICKS), "the hold switch did not close a tick after the tap left");
                if (edges > pd_edge + TAIL_TICKS)
                    leaving = 1'b0;
            end
            if (edges == woke + 1)
                check(g10 === 1'b0 && g20 === 1'b0, "the tap still on a tick after a wake in the power-down");
            if (edges == woke + 2)
                check(hold_n === 1'b0, "VI not held two ticks after a wake in the power-down");
            // nn_clock's own synchroniser is unknown until EN has passed it
            if (edges > 1)
                check(pd === (powered_seen === 1'b0 && !(leaving && edges < pd_edge)), {"PD out of order with ", ORDER_LINES});
            powered_last = powered_seen;
        end
    end

endmodule
