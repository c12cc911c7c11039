// nn_clock is the chop clock and mode logic of narrow-null. CLK is divided by 16 into the
// non-overlapping phases PHA and PHB with a gap tick between them, PHC changes in the middle of each
// gap, and every change of TEST (chopping or a frozen phase) or GAIN (the divider tap) passes a whole
// gap. Reset, power-down (EN or VDDL_OK low) and VDDA_OK low hold phase A and VI until HOLD_TICKS
// after they end, but a running loop that powers down stops in A before PD rises and keeps its tap
// on FB for TAIL_TICKS more. READY rises SETTLE_TICKS after the loop starts or a new mode is in force.
`timescale 1ns / 1ps

module nn_clock (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] TEST,
    input  logic       EN,
    input  logic       GAIN,
    input  logic       VDDA_OK,
    input  logic       VDDL_OK,
    output logic       PHA,
    output logic       PHB,
    output logic       PHC,
    output logic       PD,
    output logic       HOLD_N,
    output logic       G10,
    output logic       G20,
    output logic       READY
);

    typedef enum logic [1:0] {
        GAP = 2'b00,
        PH_A = 2'b01,
        PH_B = 2'b10
    } phase_t;

    localparam logic [6:0] HOLD_TICKS = 7'd96;
    localparam logic [4:0] TAIL_TICKS = 5'd16;
    localparam logic [9:0] SETTLE_TICKS = 10'd512;

    // reset: asserted at once, released on a clock edge
    logic reset_meta, reset_n_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n_sync <= reset_meta;
        end
    end

    // synchronisers of the tester and chip inputs
    logic [1:0] test_meta, test_sync;
    logic       enable_meta, enable_sync, gain_meta, gain_sync;
    logic       vdda_meta, vdda_sync, vddl_meta, vddl_sync;
    logic       powered, awake;

    always_ff @(posedge CLK) begin
        test_meta <= TEST;
        test_sync <= test_meta;
        enable_meta <= EN;
        enable_sync <= enable_meta;
        gain_meta <= GAIN;
        gain_sync <= gain_meta;
        vdda_meta <= VDDA_OK;
        vdda_sync <= vdda_meta;
        vddl_meta <= VDDL_OK;
        vddl_sync <= vddl_meta;
    end

    // The VDDA detector is supplied only while PD is low, so VDDA_OK holds the loop but never
    // reaches PD, or the IP would keep itself powered down.
    assign powered = enable_sync && vddl_sync;
    assign awake = powered && vdda_sync;

    // hold after reset, after power-down and while VDDA_OK is low
    // A reset may be released just after a wake, with the biases still down and C_I empty, so it
    // starts the same count as a wake does.
    logic [6:0] held;
    logic       running, tapped, taps_on;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            held <= '0;
            running <= 1'b0;
            taps_on <= 1'b0;
        end else begin
            if (!awake)
                held <= '0;
            else if (held != HOLD_TICKS)
                held <= held + 7'd1;
            running <= reset_n_sync && awake && held == HOLD_TICKS;
            taps_on <= tapped;
        end
    end

    // power-down from a running loop
    // The input pair's tail stops when PD rises, and the pair's gates give up their charge as its
    // node falls. We raise PD once A is on with the tap still on, so FB's gate takes its share from
    // the divider, and close the hold only TAIL_TICKS later, when the tail has stopped.
    logic       chopping, draining, down;
    logic [4:0] tail;

    assign chopping = running && powered;
    assign tapped = running || draining;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            draining <= 1'b0;
            tail <= '0;
        end else begin
            draining <= tapped && !powered && !(down && tail == TAIL_TICKS - 5'd1);
            tail <= (draining && down) ? tail + 5'd1 : '0;
        end
    end

    // tick counter, phase and gain registers
    logic [3:0] tick;
    logic       stopped;
    logic       gain_wanted, gain_20;
    phase_t     phase, wanted, following;

    assign gain_wanted = gain_sync && powered;

    always_comb begin
        unique case (test_sync)
            2'b01: wanted = PH_A;
            2'b10: wanted = PH_B;
            default: begin
                if (tick == 4'd15 || tick == 4'd7)
                    wanted = GAP;
                else if (tick < 4'd7)
                    wanted = PH_A;
                else
                    wanted = PH_B;
            end
        endcase

        // a gain change waits in a gap
        if (gain_wanted != gain_20)
            wanted = GAP;

        // The first edge after the loop stops opens a gap whatever the state was, so no
        // register needs an asynchronous reset of its own to come out of X.
        if (!chopping && stopped)
            wanted = PH_A;
        else if (!chopping)
            wanted = GAP;

        if ((wanted == PH_A && phase == PH_B) || (wanted == PH_B && phase == PH_A))
            following = GAP;
        else
            following = wanted;
    end

    always_ff @(posedge CLK) begin
        stopped <= !chopping;
        tick <= chopping ? tick + 4'd1 : 4'd0;
        phase <= following;
        // The gain register also loads while the loop is stopped with no tap on, so an unknown value
        // from the first gap in reset does not last through a frozen phase. It holds while a
        // power-down waits with the tap on, where gain_wanted is already low.
        if (chopping ? phase == GAP : !tapped)
            gain_20 <= gain_wanted;
    end

    // output chopper phase, half a tick into each gap
    logic chop_c;

    always_ff @(negedge CLK) begin
        if (phase == GAP && wanted != GAP)
            chop_c <= (wanted == PH_A);
    end

    // settle count after the hold and after each mode change
    // A change of TEST counts as in force on the first edge that loads a phase for it, after any gap
    // it needs, and a change of GAIN on the edge that swaps the taps.
    logic [1:0] test_last, test_ready;
    logic       gain_last, gain_ready, changed, moving, ready;
    logic [9:0] settle;

    assign changed = test_sync != test_last || gain_sync != gain_last;

    always_ff @(posedge CLK) begin
        test_last <= test_sync;
        gain_last <= gain_sync;
        if (!ready) begin
            test_ready <= test_sync;
            gain_ready <= gain_sync;
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            moving <= 1'b0;
            settle <= '0;
            ready <= 1'b0;
        end else begin
            moving <= running && (changed || moving) && following == GAP;
            if (!awake || !running || changed || moving || gain_wanted != gain_20) begin
                settle <= '0;
                ready <= 1'b0;
            end else if (settle == SETTLE_TICKS - 10'd1)
                ready <= 1'b1;
            else
                settle <= settle + 10'd1;
        end
    end

    assign PHA = (phase == PH_A);
    assign PHB = (phase == PH_B) && chopping;
    assign PHC = chop_c;
    // PD waits for A while a running loop powers down.
    assign down = !powered && !running && (!draining || phase == PH_A);
    assign PD = down;
    // The hold switch opens a tick before a tap joins FB, and closes a tick after it has left.
    assign HOLD_N = tapped || taps_on;
    assign G10 = tapped && taps_on && !gain_20;
    assign G20 = tapped && taps_on && gain_20;
    // READY falls on the edge that takes in a power-down, a hold or a new mode, a tick before the
    // count clears. The copies of TEST and GAIN that it compares only follow while it is low, so the
    // comparison cannot lift it again on the edge where the count clears.
    assign READY = ready && awake && test_sync == test_ready && gain_sync == gain_ready;

endmodule
