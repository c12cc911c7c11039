// Chop clock for narrow-null: divides CLK by 16 into non-overlapping phases PHA and PHB
// with a gap tick between them, and PHC for the output and source choppers, which changes
// on the falling clock edge in the middle of each gap. TEST selects chopping or a phase
// frozen for the production tester; every phase change passes through a whole gap tick.
// Reset works the amplifier unchopped in phase A: B falls at once, A rises after a gap.
`timescale 1ns / 1ps

module nn_clock (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] TEST,
    output logic       PHA,
    output logic       PHB,
    output logic       PHC
);

    typedef enum logic [1:0] {
        GAP = 2'b00,
        PH_A = 2'b01,
        PH_B = 2'b10
    } phase_t;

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

    // test mode synchroniser
    logic [1:0] test_meta, test_sync;

    always_ff @(posedge CLK) begin
        test_meta <= TEST;
        test_sync <= test_meta;
    end

    // tick counter and phase register
    logic [3:0] tick;
    logic       in_reset;
    phase_t     phase, wanted, following;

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

        // The first edge in reset opens a gap whatever the state was, so no
        // register needs an asynchronous reset of its own to come out of X.
        if (!reset_n_sync && in_reset)
            wanted = PH_A;
        else if (!reset_n_sync)
            wanted = GAP;

        if ((wanted == PH_A && phase == PH_B) || (wanted == PH_B && phase == PH_A))
            following = GAP;
        else
            following = wanted;
    end

    always_ff @(posedge CLK) begin
        in_reset <= !reset_n_sync;
        tick <= reset_n_sync ? tick + 4'd1 : 4'd0;
        phase <= following;
    end

    // output chopper phase, half a tick into each gap
    logic chop_c;

    always_ff @(negedge CLK) begin
        if (phase == GAP && wanted != GAP)
            chop_c <= (wanted == PH_A);
    end

    assign PHA = (phase == PH_A);
    assign PHB = (phase == PH_B) && reset_n_sync;
    assign PHC = chop_c;

endmodule
