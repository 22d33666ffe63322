`timescale 1ns / 1ns

// Test-mode sequencer of ditvecmag, clocked by the tester, with EN1 to EN3, PD and CMP
// asynchronous to CLK. A run starts once EN1 and EN2 are both high. It latches the three
// enables and steers the test current into the pair 1-2, followed by the pairs 1-3 and 2-3
// when EN3 was high, and for each pair it waits ten clocks on code 0, then steps D from 0
// to 3 and checks the comparator against the low reference (must be 1 after five clocks)
// and the high reference (must be 0 after four). PASS is the AND of every check, and it
// is held with DONE until EN1 or EN2 falls.
//
// A PD or a change of EN3 that reaches a run ends it with DONE set and PASS low. We hold
// that result after PD is released, as after any finished run, and start a new run only
// once EN1 or EN2 has fallen and risen again, because the test currents need their wake
// time after power-down and only the tester knows when it has passed.

module test_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN1,
    input  logic       EN2,
    input  logic       EN3,
    input  logic       PD,
    input  logic       CMP,
    output logic [1:0] D,
    output logic       SEL_HI,
    output logic       CMP_EN,
    output logic [3:1] STEER,
    output logic       PASS,
    output logic       DONE
);

    localparam logic [3:0] SETTLE_CLOCKS = 4'd10;
    localparam logic [3:0] LOW_CLOCKS    = 4'd5;
    localparam logic [3:0] HIGH_CLOCKS   = 4'd4;
    localparam logic [1:0] LAST_PAIR     = 2'd2;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        CHECK_LOW,
        CHECK_HIGH,
        FINISHED
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       pd_catch;
    logic [1:0] pd_sync;
    logic       pd_seen;
    logic [1:0] cmp_sync;
    logic       cmp;
    logic [1:0] en1_sync;
    logic [1:0] en2_sync;
    logic [1:0] en3_sync;
    logic [3:1] enables;
    logic       enable;
    logic       running;
    logic       running_next;
    logic [3:1] run_enables;
    logic [3:1] run_enables_next;
    logic       three_inputs;
    logic [1:0] pair;
    logic [1:0] pair_next;
    logic [3:0] wait_count;
    logic [3:0] wait_count_next;
    logic [1:0] code;
    logic [1:0] code_next;
    logic       passing;
    logic       passing_next;

    // Channels steered for each pair
    function automatic logic [3:1] pair_steer(input logic [1:0] index);
        case (index)
            2'd0:    return 3'b011;
            2'd1:    return 3'b101;
            2'd2:    return 3'b110;
            default: return 3'b000;
        endcase
    endfunction

    // Reset synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Power-down catch
    // PD sets this flop at once, and it clears only when pd_seen shows that the
    // synchroniser has taken it, so a PD shorter than a clock reaches the sequence
    // even when it lands on a clock edge.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            pd_catch <= 1'b1;
        else
            pd_catch <= pd_catch && !pd_seen && reset_n;
    end

    // Power-down synchroniser
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            pd_sync <= 2'b00;
        else
            pd_sync <= {pd_sync[0], pd_catch};
    end

    assign pd_seen = pd_sync[1];

    // Comparator synchroniser
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            cmp_sync <= 2'b00;
        else
            cmp_sync <= {cmp_sync[0], CMP};
    end

    assign cmp = cmp_sync[1];

    // Enable synchronisers
    // Each enable has its own chain and they are combined after it, so no gate
    // sits in front of a first flop. EN3 must be steady from one clock before EN1 and
    // EN2 rise, because a run that latched it a clock early would see it change and end.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            en1_sync <= 2'b00;
            en2_sync <= 2'b00;
            en3_sync <= 2'b00;
        end else begin
            en1_sync <= {en1_sync[0], EN1};
            en2_sync <= {en2_sync[0], EN2};
            en3_sync <= {en3_sync[0], EN3};
        end
    end

    assign enables      = {en3_sync[1], en2_sync[1], en1_sync[1]};
    assign enable       = en1_sync[1] && en2_sync[1];
    assign running      = (state == SETTLE) || (state == CHECK_LOW) || (state == CHECK_HIGH);
    assign three_inputs = run_enables[3];

    // Next state
    // PD wins over a check that ends on the same edge. Its synchroniser is as long as
    // the comparator's, so a comparator that PD has pulled low never sets a result.
    // A finished run keeps its result through PD and through any change of EN3. EN1
    // or EN2 falling returns to idle before the enables are compared, so only a change
    // of EN3 ends a run with DONE.
    always_comb begin
        state_next       = state;
        wait_count_next  = wait_count + 1'b1;
        code_next        = code;
        pair_next        = pair;
        run_enables_next = run_enables;
        passing_next     = passing;

        if (!enable) begin
            state_next       = IDLE;
            wait_count_next  = '0;
            code_next        = '0;
            pair_next        = '0;
            run_enables_next = '0;
            passing_next     = 1'b0;
        end else if (pd_seen || (running && enables != run_enables)) begin
            state_next      = FINISHED;
            wait_count_next = '0;
            code_next       = '0;
            pair_next       = '0;
            if (state != FINISHED)
                passing_next = 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state_next       = SETTLE;
                    wait_count_next  = '0;
                    run_enables_next = enables;
                    passing_next     = 1'b1;
                end

                SETTLE: begin
                    if (wait_count == SETTLE_CLOCKS - 1'b1) begin
                        state_next      = CHECK_LOW;
                        wait_count_next = '0;
                    end
                end

                CHECK_LOW: begin
                    if (wait_count == LOW_CLOCKS - 1'b1) begin
                        passing_next    = passing && cmp;
                        state_next      = CHECK_HIGH;
                        wait_count_next = '0;
                    end
                end

                CHECK_HIGH: begin
                    if (wait_count == HIGH_CLOCKS - 1'b1) begin
                        passing_next    = passing && !cmp;
                        wait_count_next = '0;
                        if (code != 2'd3) begin
                            code_next  = code + 1'b1;
                            state_next = CHECK_LOW;
                        end else if (three_inputs && pair != LAST_PAIR) begin
                            code_next  = '0;
                            pair_next  = pair + 1'b1;
                            state_next = SETTLE;
                        end else begin
                            state_next = FINISHED;
                        end
                    end
                end

                FINISHED: begin
                    wait_count_next = '0;
                end

                default: begin
                    state_next = IDLE;
                end
            endcase
        end
    end

    assign running_next = (state_next == SETTLE) || (state_next == CHECK_LOW) ||
                          (state_next == CHECK_HIGH);

    // Sequence and outputs
    // The outputs are flops loaded from the next state, so they change only at a
    // clock edge and cannot glitch as PD or an enable comes and goes. The steers come
    // from the enables latched at the start of the run, so a change of EN3 can end a
    // run but never turn one pair into another.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            wait_count  <= '0;
            code        <= '0;
            pair        <= '0;
            run_enables <= '0;
            passing     <= 1'b0;
            D           <= '0;
            SEL_HI      <= 1'b0;
            CMP_EN      <= 1'b0;
            STEER       <= '0;
            PASS        <= 1'b0;
            DONE        <= 1'b0;
        end else begin
            state       <= state_next;
            wait_count  <= wait_count_next;
            code        <= code_next;
            pair        <= pair_next;
            run_enables <= run_enables_next;
            passing     <= passing_next;
            D           <= code_next;
            SEL_HI      <= (state_next == CHECK_HIGH);
            CMP_EN      <= running_next;
            STEER       <= running_next ? (run_enables_next & pair_steer(pair_next)) : '0;
            PASS        <= (state_next == FINISHED) && passing_next;
            DONE        <= (state_next == FINISHED);
        end
    end

endmodule
