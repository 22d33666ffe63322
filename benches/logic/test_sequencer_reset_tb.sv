`timescale 1ns / 1ns

// Reset test of the test sequencer: no output bit may stay unknown after reset

module test_sequencer_reset_tb;

    localparam int CLOCK_PERIOD = 10_000;
    localparam int SEED         = 20_261_224;

    // clocks watched after the enables rise, past the first change of pair
    localparam int RUN_CLOCKS = 60;

    logic       CLK;
    logic       RST_N;
    logic       EN1;
    logic       EN2;
    logic       EN3;
    logic       PD;
    logic       CMP;
    logic [1:0] D;
    logic       SEL_HI;
    logic       CMP_EN;
    logic [3:1] STEER;
    logic       PASS;
    logic       DONE;

    test_sequencer dut (.*);

    // A second copy whose clock never runs, so that it also starts from power-up
    logic       still_clk;
    logic       still_rst_n;
    logic [1:0] still_d;
    logic       still_sel_hi;
    logic       still_cmp_en;
    logic [3:1] still_steer;
    logic       still_pass;
    logic       still_done;

    test_sequencer still (
        .CLK    (still_clk),
        .RST_N  (still_rst_n),
        .EN1    (EN1),
        .EN2    (EN2),
        .EN3    (EN3),
        .PD     (PD),
        .CMP    (CMP),
        .D      (still_d),
        .SEL_HI (still_sel_hi),
        .CMP_EN (still_cmp_en),
        .STEER  (still_steer),
        .PASS   (still_pass),
        .DONE   (still_done)
    );

    // clock from power-up, starting from X
    always begin
        #(CLOCK_PERIOD / 2) CLK = 1'b1;
        #(CLOCK_PERIOD / 2) CLK = 1'b0;
    end

    int unknown_outputs = 0;
    int seed = SEED;

    task automatic count_unknown(input string when, input logic [9:0] outputs);
        int unknown;

        unknown = 0;
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index]))
                unknown++;
        if (unknown > 0)
            $display("%0d unknown output bits %s (D, SEL_HI, CMP_EN, STEER, PASS, DONE = %b)",
                     unknown, when, outputs);
        unknown_outputs += unknown;
    endtask

    function automatic logic [9:0] outputs();
        return {D, SEL_HI, CMP_EN, STEER, PASS, DONE};
    endfunction

    // EN1 to EN3, PD and CMP each become 0, 1 or X
    function automatic logic arbitrary();
        case ($unsigned($random(seed)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic scramble_inputs();
        EN1 = arbitrary();
        EN2 = arbitrary();
        EN3 = arbitrary();
        PD  = arbitrary();
        CMP = arbitrary();
    endtask

    // Release lands in the middle of a clock period, with the enables and PD low.
    // The enables then rise, so that a run starts from whatever PD left behind, and
    // with EN3 high it is watched into its second pair. CMP is then 0 or 1, because
    // an unknown comparator in a run would rightly leave PASS unknown at its end.
    task automatic release_and_check(input string name, input logic three_inputs);
        @(negedge CLK);
        EN1   = 1'b0;
        EN2   = 1'b0;
        EN3   = 1'b0;
        PD    = 1'b0;
        RST_N = 1'b1;
        for (int clock = 0; clock < 4; clock++) begin
            @(posedge CLK);
            #1;
            CMP = arbitrary();
            count_unknown($sformatf("%s, clock %0d after release", name, clock + 1), outputs());
        end
        @(negedge CLK);
        EN3 = three_inputs;
        @(negedge CLK);
        EN1 = 1'b1;
        EN2 = 1'b1;
        for (int clock = 0; clock < RUN_CLOCKS; clock++) begin
            @(posedge CLK);
            #1;
            CMP = $random(seed);
            count_unknown($sformatf("%s, clock %0d after the enables rose", name, clock + 1), outputs());
        end
    endtask

    // Cases

    task automatic reset_still(input string when);
        #100;
        still_rst_n = 1'b0;
        #1;
        count_unknown(when, {still_d, still_sel_hi, still_cmp_en, still_steer, still_pass, still_done});
    endtask

    task automatic case_no_clock();
        still_clk   = 1'bx;
        still_rst_n = 1'bx;
        reset_still("in reset with the clock at X");
        #100;
        still_clk   = 1'b0;
        still_rst_n = 1'b1;
        reset_still("in reset again with the clock held low");
    endtask

    // PD stays unknown from power-up until reset is released.
    task automatic case_running_clock_from_power_up();
        RST_N = 1'bx;
        for (int clock = 0; clock < 4; clock++) begin
            @(posedge CLK);
            #1;
            scramble_inputs();
            PD = 1'bx;
        end
        #3_700;
        RST_N = 1'b0;
        #1;
        count_unknown("1 ns after reset fell with the clock running", outputs());
        for (int clock = 0; clock < 3; clock++) begin
            @(posedge CLK);
            #1;
            scramble_inputs();
            PD = 1'bx;
            count_unknown($sformatf("in reset, clock %0d", clock + 1), outputs());
        end
        release_and_check("from power-up", 1'b1);
    endtask

    task automatic case_reset_after_arbitrary_inputs();
        for (int clock = 0; clock < 40; clock++) begin
            @(posedge CLK);
            #(1 + $unsigned($random(seed)) % (CLOCK_PERIOD - 2));
            scramble_inputs();
        end
        #2_300;
        RST_N = 1'b0;
        #1;
        count_unknown("1 ns after reset fell after arbitrary inputs", outputs());
        @(posedge CLK);
        #1;
        count_unknown("in reset after arbitrary inputs", outputs());
        release_and_check("after arbitrary inputs", 1'b0);
    endtask

    // PD and the three enables are high as reset is released, and PD falls later.
    task automatic case_release_in_power_down();
        for (int clock = 0; clock < 10; clock++) begin
            @(posedge CLK);
            #(1 + $unsigned($random(seed)) % (CLOCK_PERIOD - 2));
            scramble_inputs();
        end
        RST_N = 1'b0;
        #1;
        count_unknown("1 ns after reset fell before power-down", outputs());
        @(negedge CLK);
        EN1   = 1'b1;
        EN2   = 1'b1;
        EN3   = 1'b1;
        PD    = 1'b1;
        RST_N = 1'b1;
        for (int clock = 0; clock < 6; clock++) begin
            @(posedge CLK);
            #1;
            CMP = arbitrary();
            count_unknown($sformatf("in power-down, clock %0d after release", clock + 1), outputs());
        end
        @(negedge CLK);
        PD = 1'b0;
        for (int clock = 0; clock < 6; clock++) begin
            @(posedge CLK);
            #1;
            CMP = arbitrary();
            count_unknown($sformatf("clock %0d after PD fell", clock + 1), outputs());
        end
    endtask

    initial begin
        EN1 = 1'bx;
        EN2 = 1'bx;
        EN3 = 1'bx;
        PD  = 1'bx;
        CMP = 1'bx;
        case_no_clock();
        case_running_clock_from_power_up();
        case_reset_after_arbitrary_inputs();
        case_release_in_power_down();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(400 * CLOCK_PERIOD);
        $fatal(1, "reset test stopped after 400 clock periods");
    end

endmodule
