`timescale 1ns / 1ns

// Test-mode sequencer of ditvecmag, with EN1, EN2, PD and CMP asynchronous to CLK.
// Once both enables are high it lets the first test current settle for eight clocks,
// then steps the code D from 0 to 3 and checks the comparator against the low
// reference (must be 1 after five clocks) and the high reference (must be 0 after
// four clocks). PASS is the AND of the eight checks, and it is held with DONE until
// an enable falls or reset is asserted. A PD that reaches a run ends it as an enable
// would, but with DONE set and PASS low.
//
// We hold that result after PD is released, as after any finished run, and start a
// new run only once an enable has fallen and risen again, because the test currents
// need their wake time after power-down and only the tester knows when it has passed.

module test_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN1,
    input  logic       EN2,
    input  logic       PD,
    input  logic       CMP,
    output logic [1:0] D,
    output logic       SEL_HI,
    output logic       CMP_EN,
    output logic       PASS,
    output logic       DONE
);

    localparam logic [3:0] SETTLE_CLOCKS = 4'd8;
    localparam logic [3:0] LOW_CLOCKS    = 4'd5;
    localparam logic [3:0] HIGH_CLOCKS   = 4'd4;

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
    logic       enable;
    logic [3:0] wait_count;
    logic [3:0] wait_count_next;
    logic [1:0] code;
    logic [1:0] code_next;
    logic [7:0] results;
    logic [7:0] results_next;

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
    // sits in front of a first flop.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            en1_sync <= 2'b00;
            en2_sync <= 2'b00;
        end else begin
            en1_sync <= {en1_sync[0], EN1};
            en2_sync <= {en2_sync[0], EN2};
        end
    end

    assign enable = en1_sync[1] && en2_sync[1];

    // Next state
    // PD wins over a check that ends on the same edge. Its synchroniser is as long as
    // the comparator's, so a comparator that PD has pulled low never sets a result.
    // A finished run keeps its result through PD.
    always_comb begin
        state_next      = state;
        wait_count_next = wait_count + 1'b1;
        code_next       = code;
        results_next    = results;

        if (!enable) begin
            state_next      = IDLE;
            wait_count_next = '0;
            code_next       = '0;
            results_next    = '0;
        end else if (pd_seen) begin
            state_next      = FINISHED;
            wait_count_next = '0;
            code_next       = '0;
            if (state != FINISHED)
                results_next = '0;
        end else begin
            case (state)
                IDLE: begin
                    state_next      = SETTLE;
                    wait_count_next = '0;
                end

                SETTLE: begin
                    if (wait_count == SETTLE_CLOCKS - 1'b1) begin
                        state_next      = CHECK_LOW;
                        wait_count_next = '0;
                    end
                end

                CHECK_LOW: begin
                    if (wait_count == LOW_CLOCKS - 1'b1) begin
                        results_next[{code, 1'b0}] = cmp;
                        state_next                 = CHECK_HIGH;
                        wait_count_next            = '0;
                    end
                end

                CHECK_HIGH: begin
                    if (wait_count == HIGH_CLOCKS - 1'b1) begin
                        results_next[{code, 1'b1}] = !cmp;
                        wait_count_next            = '0;
                        if (code == 2'd3) begin
                            state_next = FINISHED;
                        end else begin
                            code_next  = code + 1'b1;
                            state_next = CHECK_LOW;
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

    // Sequence and outputs
    // The outputs are flops loaded from the next state, so they change only at a
    // clock edge and cannot glitch as PD comes and goes.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            wait_count <= '0;
            code       <= '0;
            results    <= '0;
            D          <= '0;
            SEL_HI     <= 1'b0;
            CMP_EN     <= 1'b0;
            PASS       <= 1'b0;
            DONE       <= 1'b0;
        end else begin
            state      <= state_next;
            wait_count <= wait_count_next;
            code       <= code_next;
            results    <= results_next;
            D          <= code_next;
            SEL_HI     <= (state_next == CHECK_HIGH);
            CMP_EN     <= (state_next == SETTLE) || (state_next == CHECK_LOW) ||
                          (state_next == CHECK_HIGH);
            PASS       <= (state_next == FINISHED) && (&results_next);
            DONE       <= (state_next == FINISHED);
        end
    end

endmodule
