`timescale 1ns / 1ns

// Test-mode sequencer of ditvecmag. EN1, EN2 and CMP are asynchronous to CLK and
// each passes a two-flop synchroniser. Once both enables are high it lets the
// first test current settle for eight clocks, then steps the code D from 0 to 3
// and checks the comparator against the low reference (must be 1 after five
// clocks) and the high reference (must be 0 after four clocks). PASS is the AND
// of the eight checks, and it is held with DONE until an enable falls or reset
// is asserted.

module test_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN1,
    input  logic       EN2,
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
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] cmp_sync;
    logic       cmp;
    logic [1:0] en1_sync;
    logic [1:0] en2_sync;
    logic       enable;
    logic [3:0] wait_count;
    logic [1:0] code;
    logic [7:0] results;

    // Reset synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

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

    // Sequence
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            wait_count <= '0;
            code       <= '0;
            results    <= '0;
        end else if (!enable) begin
            state      <= IDLE;
            wait_count <= '0;
            code       <= '0;
            results    <= '0;
        end else begin
            wait_count <= wait_count + 1'b1;

            case (state)
                IDLE: begin
                    state      <= SETTLE;
                    wait_count <= '0;
                end

                SETTLE: begin
                    if (wait_count == SETTLE_CLOCKS - 1'b1) begin
                        state      <= CHECK_LOW;
                        wait_count <= '0;
                    end
                end

                CHECK_LOW: begin
                    if (wait_count == LOW_CLOCKS - 1'b1) begin
                        results[{code, 1'b0}] <= cmp;
                        state                 <= CHECK_HIGH;
                        wait_count            <= '0;
                    end
                end

                CHECK_HIGH: begin
                    if (wait_count == HIGH_CLOCKS - 1'b1) begin
                        results[{code, 1'b1}] <= !cmp;
                        wait_count            <= '0;
                        if (code == 2'd3) begin
                            state <= FINISHED;
                        end else begin
                            code  <= code + 1'b1;
                            state <= CHECK_LOW;
                        end
                    end
                end

                FINISHED: begin
                    wait_count <= '0;
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    // Outputs
    assign D      = code;
    assign SEL_HI = (state == CHECK_HIGH);
    assign CMP_EN = (state == SETTLE) || (state == CHECK_LOW) || (state == CHECK_HIGH);
    assign DONE   = (state == FINISHED);
    assign PASS   = DONE && (&results);

endmodule
