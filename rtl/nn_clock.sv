// Chop clock and modes for narrow-null: divides CLK by 16 into non-overlapping phases PHA and PHB
// with a gap tick between them, and PHC for the output and source choppers, which changes on the
// falling clock edge in the middle of each gap. TEST selects chopping or a phase frozen for the
// production tester, GAIN the divider tap (G10 or G20), and EN low powers the amplifier down (PD).
// Every change of phase or gain passes through a whole gap tick. Reset and power-down hold phase A
// and VI (HOLD_N low, with FB on SENSE_P and no tap), and after either the hold lasts HOLD_TICKS
// more while the biases settle and C_I charges.
`timescale 1ns / 1ps

module nn_clock (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] TEST,
    input  logic       EN,
    input  logic       GAIN,
    output logic       PHA,
    output logic       PHB,
    output logic       PHC,
    output logic       PD,
    output logic       HOLD_N,
    output logic       G10,
    output logic       G20
);

    typedef enum logic [1:0] {
        GAP = 2'b00,
        PH_A = 2'b01,
        PH_B = 2'b10
    } phase_t;

    localparam logic [6:0] HOLD_TICKS = 7'd96;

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

    always_ff @(posedge CLK) begin
        test_meta <= TEST;
        test_sync <= test_meta;
        enable_meta <= EN;
        enable_sync <= enable_meta;
        gain_meta <= GAIN;
        gain_sync <= gain_meta;
    end

    // hold after reset and while waking from power-down
    // A reset may be released just after a wake, with the biases still down and C_I empty, so it
    // starts the same count as a wake does.
    logic [6:0] held;
    logic       running, taps_on;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            held <= '0;
            running <= 1'b0;
            taps_on <= 1'b0;
        end else begin
            if (!enable_sync)
                held <= '0;
            else if (held != HOLD_TICKS)
                held <= held + 7'd1;
            running <= reset_n_sync && enable_sync && held == HOLD_TICKS;
            taps_on <= running;
        end
    end

    // tick counter, phase and gain registers
    logic [3:0] tick;
    logic       in_reset;
    logic       gain_wanted, gain_20;
    phase_t     phase, wanted, following;

    assign gain_wanted = gain_sync && enable_sync;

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

        // The first edge in reset opens a gap whatever the state was, so no
        // register needs an asynchronous reset of its own to come out of X.
        if (!running && in_reset)
            wanted = PH_A;
        else if (!running)
            wanted = GAP;

        if ((wanted == PH_A && phase == PH_B) || (wanted == PH_B && phase == PH_A))
            following = GAP;
        else
            following = wanted;
    end

    always_ff @(posedge CLK) begin
        in_reset <= !running;
        tick <= running ? tick + 4'd1 : 4'd0;
        phase <= following;
        // The gain register also loads while the amplifier is not running, when no tap is on, so
        // an unknown value from the first gap in reset does not last through a frozen phase.
        if (phase == GAP || !running)
            gain_20 <= gain_wanted;
    end

    // output chopper phase, half a tick into each gap
    logic chop_c;

    always_ff @(negedge CLK) begin
        if (phase == GAP && wanted != GAP)
            chop_c <= (wanted == PH_A);
    end

    assign PHA = (phase == PH_A);
    assign PHB = (phase == PH_B) && running;
    assign PHC = chop_c;
    assign PD = !enable_sync;
    // The hold switch opens a tick before a tap joins FB, and closes a tick after it has left.
    assign HOLD_N = running || taps_on;
    assign G10 = running && taps_on && !gain_20;
    assign G20 = running && taps_on && gain_20;

endmodule
