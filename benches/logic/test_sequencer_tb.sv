`timescale 1ns / 1ns

// Self-checking testbench of the test sequencer around a model of the analog test path

module test_sequencer_tb;

    // clock and sequence lengths, in clocks
    localparam int CLOCK_PERIOD    = 10_000;
    localparam int START_CLOCKS    = 3;
    localparam int SETTLE_CLOCKS   = 10;
    localparam int LOW_CLOCKS      = 5;
    localparam int HIGH_CLOCKS     = 4;
    localparam int PAIR_CLOCKS     = SETTLE_CLOCKS + 4 * (LOW_CLOCKS + HIGH_CLOCKS);
    localparam int SEQUENCE_CLOCKS = 150;
    localparam int BENCH_CLOCKS    = 20_000;

    // window references, in units of Itest
    localparam real LOW_REFERENCE  = 1.35;
    localparam real HIGH_REFERENCE = 1.48;

    // comparator decision time, off the clock grid
    localparam int COMPARATOR_DELAY = 3_300;

    // A channel steered from idle reads low for 11.5 clocks. That lies between the 11
    // clocks that an eight-clock wait leaves the comparator's first flop after a steer
    // change and the 13 that the ten-clock wait leaves, so a short wait fails here.
    localparam int STEER_SETTLE = 115_000;

    logic       CLK = 1'b0;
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

    always #(CLOCK_PERIOD / 2) CLK = ~CLK;

    int clock_count = 0;

    always @(posedge CLK) clock_count++;

    // Scoreboard

    int failures = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    // Analog test path model
    // The DAC steers Itest into a pair of channels and turns its reference on only when
    // exactly two steers are high, and any other pattern steers nothing. Iout is
    // sqrt(2)·Itest for a good pair, scaled per pair and code by pair_ratio and per
    // channel by channel_gain (0 for a dead channel). ICMP is a copy of Iout, and the
    // comparator is held low while CMP_EN is low. PD pulls CMP low at once, with no
    // delay, which is the hardest case for the sequencer.

    real itest_na [0:3] = '{100.0, 300.0, 500.0, 700.0};
    real pair_ratio [0:2][0:3];
    real channel_gain [1:3];

    string pair_names [0:2] = '{"1-2", "1-3", "2-3"};

    task automatic set_nominal_currents();
        for (int pair = 0; pair < 3; pair++)
            for (int code = 0; code < 4; code++)
                pair_ratio[pair][code] = $sqrt(2.0);
        for (int channel = 1; channel <= 3; channel++)
            channel_gain[channel] = 1.0;
    endtask

    function automatic int pair_index(input logic [3:1] steer);
        case (steer)
            3'b011:  return 0;
            3'b101:  return 1;
            3'b110:  return 2;
            default: return -1;
        endcase
    endfunction

    function automatic logic [3:1] next_steer(input logic [3:1] steer);
        case (steer)
            3'b011:  return 3'b101;
            3'b101:  return 3'b110;
            default: return 3'b000;
        endcase
    endfunction

    function automatic logic comparator_decision(input logic [1:0] code, input logic high,
                                                 input logic enabled, input logic [3:1] steer,
                                                 input bit settled);
        int  pair;
        real gain_squares;
        real iout_na;
        real reference_na;

        pair = pair_index(steer);
        if (enabled !== 1'b1 || $isunknown(code) || $isunknown(high) || pair < 0 || !settled)
            return 1'b0;
        gain_squares = 0.0;
        for (int channel = 1; channel <= 3; channel++)
            if (steer[channel])
                gain_squares = gain_squares + channel_gain[channel] * channel_gain[channel];
        iout_na      = pair_ratio[pair][code] * itest_na[code] * $sqrt(gain_squares / 2.0);
        reference_na = (high ? HIGH_REFERENCE : LOW_REFERENCE) * itest_na[code];
        return iout_na > reference_na;
    endfunction

    // Steer settling
    bit steer_settled = 1'b1;
    int steer_changes = 0;

    task automatic settle_steer(input int id);
        #(STEER_SETTLE);
        if (id == steer_changes)
            steer_settled = 1'b1;
    endtask

    always @(STEER) begin
        steer_changes++;
        steer_settled = 1'b0;
        fork
            settle_steer(steer_changes);
        join_none
    end

    // Comparator response
    // By default CMP follows the decision after COMPARATOR_DELAY. With answer_edge
    // set, it follows at the answer_edge-th clock edge after the decision changed,
    // moved by answer_offset ns (-1 or +1), to place its edge next to a clock edge.

    int   answer_edge   = 0;
    int   answer_offset = 0;
    logic decision;
    logic cmp_model = 1'b0;
    int   decision_count = 0;

    task automatic respond(input logic value, input int id);
        if (answer_edge > 0) begin
            repeat (answer_edge - 1) @(posedge CLK);
            #(CLOCK_PERIOD + answer_offset);
        end else begin
            #(COMPARATOR_DELAY);
        end
        if (id == decision_count)
            cmp_model = value;
    endtask

    always @(D or SEL_HI or CMP_EN or STEER or steer_settled) begin
        decision = comparator_decision(D, SEL_HI, CMP_EN, STEER, steer_settled);
        decision_count++;
        fork
            respond(decision, decision_count);
        join_none
    end

    assign CMP = (PD === 1'b1) ? 1'b0 : cmp_model;

    // Sequence monitor
    // Sampled 1 ns after each clock edge. A run starts on the pair 1-2, and with EN3
    // high it goes on to the pairs 1-3 and 2-3, STEER changing only on the edge that
    // ends the last check of a pair. Within a pair D steps 0 to 3, the first SEL_HI
    // rises SETTLE_CLOCKS + LOW_CLOCKS after STEER changed and every other one
    // LOW_CLOCKS after the last step. STEER is a pair exactly while CMP_EN is high, and
    // PASS is never high without DONE. Cases that end a run early check their own
    // sequence and set own_window meanwhile.

    logic [1:0] last_d       = 2'd0;
    logic       last_sel_hi  = 1'b0;
    logic       last_cmp_en  = 1'b0;
    logic [3:1] last_steer   = 3'b000;
    logic       last_done    = 1'b0;
    int         mark         = 0;
    int         steer_mark   = 0;
    int         sel_hi_rises = 0;
    int         pairs        = 0;
    int         run_pairs    = 1;
    bit         own_window   = 1'b0;

    always @(posedge CLK) begin
        #1;
        check(!(PASS === 1'b1 && DONE !== 1'b1), "PASS high while DONE is low");
        check(!(CMP_EN === 1'b1 && DONE === 1'b1), "CMP_EN high with DONE");
        check(STEER === 3'b000 ? CMP_EN !== 1'b1 : (CMP_EN === 1'b1 && pair_index(STEER) >= 0),
              $sformatf("STEER = %b with CMP_EN = %b", STEER, CMP_EN));
        if (!own_window)
            check_sequence();

        last_d      = D;
        last_sel_hi = SEL_HI;
        last_cmp_en = CMP_EN;
        last_steer  = STEER;
        last_done   = DONE;
    end

    task automatic check_sequence();
        if ((CMP_EN !== 1'b1 && last_cmp_en === 1'b1 && DONE !== 1'b1) ||
            (DONE !== 1'b1 && last_done === 1'b1)) begin
            sel_hi_rises = 0;
            pairs        = 0;
        end

        if (SEL_HI !== 1'b1 && last_sel_hi === 1'b1 && (CMP_EN === 1'b1 || DONE === 1'b1)) begin
            check(clock_count - mark == HIGH_CLOCKS,
                  $sformatf("SEL_HI high for %0d clocks", clock_count - mark));
            if (sel_hi_rises < 4)
                check(DONE === 1'b0 && D === sel_hi_rises[1:0] && STEER === last_steer,
                      $sformatf("next code %0d with STEER = %b", D, STEER));
            else if (pairs < run_pairs)
                check(DONE === 1'b0 && CMP_EN === 1'b1 && D === 2'd0 && STEER === next_steer(last_steer),
                      $sformatf("pair %0d of %0d starts with STEER = %b", pairs + 1, run_pairs, STEER));
            else
                check(DONE === 1'b1 && CMP_EN === 1'b0 && STEER === 3'b000,
                      "DONE rises as the last check ends");
            mark = clock_count;
        end

        if (STEER !== last_steer) begin
            if (last_steer === 3'b000) begin
                check(STEER === 3'b011 && D === 2'd0 && SEL_HI === 1'b0,
                      $sformatf("run starts with STEER = %b, D = %0d, SEL_HI = %b", STEER, D, SEL_HI));
                run_pairs    = (EN3 === 1'b1) ? 3 : 1;
                pairs        = 1;
                sel_hi_rises = 0;
            end else if (STEER !== 3'b000) begin
                check(sel_hi_rises == 4 && last_sel_hi === 1'b1 && SEL_HI === 1'b0,
                      $sformatf("STEER changes from %b to %b after %0d SEL_HI rises",
                                last_steer, STEER, sel_hi_rises));
                pairs++;
                sel_hi_rises = 0;
            end
            steer_mark = clock_count;
            mark       = clock_count;
        end

        if (SEL_HI === 1'b1 && last_sel_hi !== 1'b1) begin
            check(D === sel_hi_rises[1:0] && sel_hi_rises < 4,
                  $sformatf("SEL_HI rises at code %0d as rise %0d", D, sel_hi_rises + 1));
            if (sel_hi_rises == 0)
                check(clock_count - steer_mark == SETTLE_CLOCKS + LOW_CLOCKS,
                      $sformatf("first SEL_HI of pair %0d rises %0d clocks after STEER changed",
                                pairs, clock_count - steer_mark));
            else
                check(clock_count - mark == LOW_CLOCKS,
                      $sformatf("SEL_HI rises %0d clocks after the last step", clock_count - mark));
            sel_hi_rises++;
            mark = clock_count;
        end

        if (D !== last_d)
            check((D === last_d + 2'd1 && last_sel_hi === 1'b1 && SEL_HI === 1'b0) ||
                  (D === 2'd0 && CMP_EN !== 1'b1),
                  $sformatf("D steps from %0d to %0d", last_d, D));

        if (DONE === 1'b1 && last_done !== 1'b1)
            check(sel_hi_rises == 4 && last_sel_hi === 1'b1 && pairs == run_pairs,
                  $sformatf("DONE rises after %0d SEL_HI rises in pair %0d of %0d",
                            sel_hi_rises, pairs, run_pairs));
    endtask

    // Output timing
    // Every output is a flop, so a bit may change only at a rising clock edge or as
    // reset is asserted, and only once at that time. A glitch shows as a second change.

    time last_edge = 0;
    time last_change [0:8] = '{0, 0, 0, 0, 0, 0, 0, 0, 0};

    always @(posedge CLK) last_edge = $time;

    task automatic output_changed(input int index, input string name);
        check($time == last_edge || RST_N === 1'b0,
              $sformatf("%s changed %0d ns after a clock edge", name, $time - last_edge));
        check(!($time == last_change[index] && $time > 0), {name, " changed twice at once"});
        last_change[index] = $time;
    endtask

    always @(D[1])     output_changed(0, "D[1]");
    always @(D[0])     output_changed(1, "D[0]");
    always @(SEL_HI)   output_changed(2, "SEL_HI");
    always @(CMP_EN)   output_changed(3, "CMP_EN");
    always @(PASS)     output_changed(4, "PASS");
    always @(DONE)     output_changed(5, "DONE");
    always @(STEER[1]) output_changed(6, "STEER[1]");
    always @(STEER[2]) output_changed(7, "STEER[2]");
    always @(STEER[3]) output_changed(8, "STEER[3]");

    // Helpers

    task automatic check_idle(input string when);
        check(D === 2'd0 && SEL_HI === 1'b0 && CMP_EN === 1'b0 && STEER === 3'b000 &&
              PASS === 1'b0 && DONE === 1'b0,
              $sformatf("not idle %s (D=%b SEL_HI=%b CMP_EN=%b STEER=%b PASS=%b DONE=%b)",
                        when, D, SEL_HI, CMP_EN, STEER, PASS, DONE));
    endtask

    // Inputs change in the middle of a clock period unless a case says otherwise.
    task automatic mid_period();
        @(negedge CLK);
    endtask

    // EN3 is left as the case set it.
    task automatic start_sequence();
        mid_period();
        sel_hi_rises = 0;
        EN1 = 1'b1;
        EN2 = 1'b1;
    endtask

    task automatic set_en3(input logic value);
        mid_period();
        EN3 = value;
    endtask

    // Every output must be idle three clocks after an enable falls.
    task automatic drop_enables(input bit drop_en1, input bit drop_en2, input string when);
        mid_period();
        if (drop_en1)
            EN1 = 1'b0;
        if (drop_en2)
            EN2 = 1'b0;
        repeat (3) @(posedge CLK);
        #1;
        check_idle(when);
    endtask

    task automatic stop_sequence();
        drop_enables(1'b1, 1'b1, "three clocks after the enables fell");
    endtask

    task automatic wait_done(output bit finished);
        finished = 1'b0;
        for (int clock = 0; clock < SEQUENCE_CLOCKS && !finished; clock++) begin
            @(posedge CLK);
            #1;
            finished = (DONE === 1'b1);
        end
    endtask

    task automatic wait_sel_hi_rises(input int count);
        for (int clock = 0; clock < SEQUENCE_CLOCKS && sel_hi_rises < count; clock++)
            @(posedge CLK);
        #2;
        check(sel_hi_rises >= count, $sformatf("SEL_HI rose %0d of %0d times", sel_hi_rises, count));
    endtask

    // Pairs count from 1 in the order of the run.
    task automatic wait_pair_rises(input int pair, input int count);
        for (int clock = 0; clock < SEQUENCE_CLOCKS && (pairs < pair || sel_hi_rises < count); clock++)
            @(posedge CLK);
        #2;
        check(pairs == pair && sel_hi_rises >= count,
              $sformatf("SEL_HI rose %0d of %0d times in pair %0d, waiting in pair %0d",
                        sel_hi_rises, count, pair, pairs));
    endtask

    task automatic expect_result(input string name, input bit expect_pass);
        bit finished;

        wait_done(finished);
        check(finished, {name, ": DONE within the sequence's clocks"});
        if (finished) begin
            check(PASS === expect_pass, $sformatf("%s: PASS = %b", name, PASS));
            check(sel_hi_rises == 4, $sformatf("%s: SEL_HI rose %0d times", name, sel_hi_rises));
            repeat (3) @(posedge CLK);
            #1;
            check(DONE === 1'b1 && PASS === expect_pass && CMP_EN === 1'b0 && STEER === 3'b000,
                  {name, ": DONE and PASS held"});
        end
    endtask

    task automatic run_sequence(input string name, input bit expect_pass);
        start_sequence();
        expect_result(name, expect_pass);
        stop_sequence();
    endtask

    task automatic run_three_inputs(input string name, input bit expect_pass);
        set_en3(1'b1);
        run_sequence(name, expect_pass);
        set_en3(1'b0);
    endtask

    task automatic hold_idle(input string name, input int clocks);
        for (int clock = 0; clock < clocks; clock++) begin
            @(posedge CLK);
            #1;
            check_idle(name);
        end
    endtask

    // Early ends
    // A PD or an EN3 change ends a run on the third clock edge that sees it (either
    // edge when it comes at an edge) with DONE set and PASS low, and STEER holds until
    // then. The result is held, with no new run, until EN1 or EN2 falls. A run that
    // ended first keeps its own result.

    task automatic check_held_result(input string when, input bit expect_pass);
        check(D === 2'd0 && SEL_HI === 1'b0 && CMP_EN === 1'b0 && STEER === 3'b000 &&
              DONE === 1'b1 && PASS === expect_pass,
              $sformatf("not held with PASS %b %s (D=%b SEL_HI=%b CMP_EN=%b STEER=%b PASS=%b DONE=%b)",
                        expect_pass, when, D, SEL_HI, CMP_EN, STEER, PASS, DONE));
    endtask

    task automatic hold_result(input string when, input bit expect_pass, input int clocks);
        for (int clock = 0; clock < clocks; clock++) begin
            @(posedge CLK);
            #1;
            check_held_result(when, expect_pass);
        end
    endtask

    // Waits for DONE after PD or EN3 changed just before or after edge first_edge,
    // counted from the edge start, and checks the edge that raised it. PASS must stay
    // low and STEER as it was meanwhile.
    task automatic wait_early_done(input string name, input int start, input int first_edge,
                                   input int offset);
        logic [3:1] steer;
        int         done_edge;

        steer = STEER;
        for (int clock = 0; clock < 8 && DONE !== 1'b1; clock++) begin
            @(posedge CLK);
            #1;
            check(PASS === 1'b0, {name, ": PASS low until DONE"});
            check(STEER === (DONE === 1'b1 ? 3'b000 : steer),
                  $sformatf("%s: STEER = %b before DONE, %b when it began", name, STEER, steer));
        end
        done_edge = clock_count - start;
        check(offset < 0 ? done_edge == first_edge + 2 :
              offset > 0 ? done_edge == first_edge + 3 :
              (done_edge == first_edge + 2 || done_edge == first_edge + 3),
              $sformatf("%s: DONE rises on edge %0d with the change at edge %0d, offset %0d ns",
                        name, done_edge, first_edge, offset));
    endtask

    // A run that finished before PD was taken in holds D at 3 until edge taken after
    // start, and D falls to 0 there with no other output moving.
    task automatic wait_pd_taken(input string name, input int start, input int taken,
                                 input bit expect_pass);
        while (clock_count < start + taken + 1) begin
            check(DONE === 1'b1 && PASS === expect_pass && CMP_EN === 1'b0 && SEL_HI === 1'b0 &&
                  STEER === 3'b000 && D === (clock_count - start >= taken ? 2'd0 : 2'd3),
                  $sformatf("%s: D=%b PASS=%b DONE=%b on edge %0d, PD taken in on edge %0d",
                            name, D, PASS, DONE, clock_count - start, taken));
            @(posedge CLK);
            #1;
        end
    endtask

    // A new run needs an enable to fall and rise again.
    task automatic restart_after_hold(input string name);
        own_window = 1'b0;
        drop_enables(1'b1, 1'b0, {name, ": three clocks after EN1 fell"});
        mid_period();
        EN1 = 1'b1;
        expect_result({name, ": full sequence after EN1 returned"}, 1'b1);
        stop_sequence();
    endtask

    // Cases

    task automatic case_all_pass();
        set_nominal_currents();
        run_sequence("all codes pass", 1'b1);
    endtask

    task automatic case_single_failures();
        for (int code = 0; code < 4; code++) begin
            set_nominal_currents();
            pair_ratio[0][code] = 1.30;
            run_sequence($sformatf("code %0d under the low reference", code), 1'b0);

            set_nominal_currents();
            pair_ratio[0][code] = 1.52;
            run_sequence($sformatf("code %0d over the high reference", code), 1'b0);
        end
        set_nominal_currents();
    endtask

    task automatic case_one_enable();
        mid_period();
        EN1 = 1'b1;
        hold_idle("with EN1 only", SEQUENCE_CLOCKS);
        EN1 = 1'b0;

        mid_period();
        EN2 = 1'b1;
        hold_idle("with EN2 only", SEQUENCE_CLOCKS);
        EN2 = 1'b0;
    endtask

    // Reset falls 3.7 us after a clock edge, and the outputs must be idle 1 ns
    // later, long before the next edge.
    task automatic case_reset_mid_sequence();
        start_sequence();
        wait_sel_hi_rises(2);
        @(posedge CLK);
        #3_700;
        RST_N = 1'b0;
        #1;
        check_idle("1 ns after reset fell mid-sequence");
        hold_idle("in reset with both enables high", 3);
        mid_period();
        RST_N = 1'b1;
        expect_result("full sequence after reset", 1'b1);

        @(posedge CLK);
        #3_700;
        RST_N = 1'b0;
        #1;
        check_idle("1 ns after reset fell with DONE");
        mid_period();
        RST_N = 1'b1;
        stop_sequence();
    endtask

    // CMP settles 1 ns either side of a clock edge, in a two-input and a three-input
    // run. At the first edge after the select changes both sides must pass. The high
    // check samples CMP two edges after the change, so 1 ns before that edge passes and
    // 1 ns after fails on every code.
    task automatic case_cmp_near_edge();
        set_nominal_currents();

        for (int three_inputs = 0; three_inputs < 2; three_inputs++) begin
            set_en3(three_inputs);

            answer_edge   = 1;
            answer_offset = -1;
            run_sequence($sformatf("CMP 1 ns before the first edge, EN3 = %0d", three_inputs), 1'b1);
            answer_offset = 1;
            run_sequence($sformatf("CMP 1 ns after the first edge, EN3 = %0d", three_inputs), 1'b1);

            answer_edge   = 2;
            answer_offset = -1;
            run_sequence($sformatf("CMP 1 ns before the sampling edge, EN3 = %0d", three_inputs), 1'b1);
            answer_offset = 1;
            run_sequence($sformatf("CMP 1 ns after the sampling edge, EN3 = %0d", three_inputs), 1'b0);
        end

        set_en3(1'b0);
        answer_edge   = 0;
        answer_offset = 0;
    endtask

    // EN2 rises 1 ns before, at or 1 ns after clock edge 1, with EN1 already high.
    // CMP_EN must rise on the third edge that sees EN2 high (edge 3 or 4, either at
    // offset 0), and the sequence must pass.
    task automatic enable_near_edge(input int offset);
        int start;
        int rise_edge;

        mid_period();
        EN1 = 1'b1;
        @(posedge CLK);
        #1;
        start = clock_count;
        #(CLOCK_PERIOD - 1 + offset);
        EN2 = 1'b1;
        for (int clock = 0; clock < 8 && CMP_EN !== 1'b1; clock++) begin
            @(posedge CLK);
            #1;
        end
        rise_edge = clock_count - start;
        check(offset < 0 ? rise_edge == 3 : offset > 0 ? rise_edge == 4 : (rise_edge == 3 || rise_edge == 4),
              $sformatf("CMP_EN rises on edge %0d with EN2 at offset %0d ns", rise_edge, offset));
        expect_result($sformatf("enable at offset %0d ns", offset), 1'b1);
        stop_sequence();
    endtask

    task automatic case_enable_near_edge();
        set_nominal_currents();
        enable_near_edge(-1);
        enable_near_edge(0);
        enable_near_edge(1);
    endtask

    task automatic case_enable_fall();
        set_nominal_currents();

        start_sequence();
        wait_sel_hi_rises(2);
        drop_enables(1'b1, 1'b0, "three clocks after EN1 fell mid-sequence");
        hold_idle("with EN1 low", 10);
        mid_period();
        EN1 = 1'b1;
        expect_result("full sequence after EN1 returned", 1'b1);

        drop_enables(1'b0, 1'b1, "three clocks after EN2 fell with DONE");
        EN1 = 1'b0;
    endtask

    // An enable that falls early in the last high check aborts the sequence before
    // PASS latches, because the abort wins on the edge where both apply.
    task automatic case_enable_fall_last_check();
        set_nominal_currents();

        start_sequence();
        wait_sel_hi_rises(4);
        mid_period();
        EN2 = 1'b0;
        for (int clock = 0; clock < 6; clock++) begin
            @(posedge CLK);
            #1;
            check(PASS !== 1'b1 && DONE !== 1'b1, "PASS or DONE after EN2 fell in the last high check");
        end
        check_idle("after EN2 fell in the last high check");
        EN1 = 1'b0;
        hold_idle("with both enables low", 3);
    endtask

    // Power-down

    // PD rises rise_offset ns from edge 1 after the second SEL_HI rise. With width
    // above 0 it is a pulse of that many ns, otherwise it is held for ten clocks and
    // falls fall_offset ns from an edge.
    task automatic pd_in_run(input string name, input int rise_offset, input int width,
                             input int fall_offset);
        int start;

        set_nominal_currents();
        start_sequence();
        wait_sel_hi_rises(2);
        own_window = 1'b1;

        @(posedge CLK);
        #1;
        start = clock_count;
        #(CLOCK_PERIOD - 1 + rise_offset);
        PD = 1'b1;
        if (width > 0)
            fork
                #(width) PD = 1'b0;
            join_none

        wait_early_done(name, start, 1, rise_offset);
        check_held_result({name, ": as DONE rises"}, 1'b0);
        if (width == 0) begin
            hold_result({name, ": while PD is high"}, 1'b0, 10);
            @(posedge CLK);
            #(CLOCK_PERIOD + fall_offset);
            PD = 1'b0;
        end
        hold_result({name, ": after PD fell with the enables high"}, 1'b0, SEQUENCE_CLOCKS);
        restart_after_hold(name);
    endtask

    task automatic case_pd_mid_sequence();
        pd_in_run("PD mid-sequence", -CLOCK_PERIOD / 2, 0, -CLOCK_PERIOD / 2);
    endtask

    // PD rises and falls 1 ns before, at and 1 ns after clock edges, and short
    // pulses fall between edges, at an edge or just after one.
    task automatic case_pd_near_edges();
        for (int rise = -1; rise <= 1; rise++)
            for (int fall = -1; fall <= 1; fall++)
                pd_in_run($sformatf("PD rising at %0d ns and falling at %0d ns", rise, fall),
                          rise, 0, fall);

        pd_in_run("1 ns PD between edges", -CLOCK_PERIOD / 2, 1, 0);
        pd_in_run("1 ns PD ending at an edge", -1, 1, 0);
        pd_in_run("2 ns PD across an edge", -1, 2, 0);
        pd_in_run("1 ns PD starting at an edge", 0, 1, 0);
        pd_in_run("1 ns PD starting 1 ns after an edge", 1, 1, 0);
    endtask

    // PD in the last high check, 1 ns before or after one of its edges. PD pulls
    // the comparator low, which is what that check wants, so PD must never turn it
    // into a pass. With code 3 over the high reference the run fails however PD
    // falls. With nominal currents PD 1 ns before edge 2 is taken in on the check's
    // last edge and wins, and 1 ns after it comes too late and the pass stands.
    task automatic pd_in_last_check(input string name, input int check_edge, input int offset,
                                    input bit expect_pass);
        int start;
        int taken;

        start_sequence();
        wait_sel_hi_rises(3);
        start = mark + LOW_CLOCKS + HIGH_CLOCKS;
        own_window = 1'b1;

        while (clock_count < start + check_edge - 1) begin
            @(posedge CLK);
            #1;
        end
        #(CLOCK_PERIOD - 1 + offset);
        PD = 1'b1;

        taken = check_edge + (offset < 0 ? 2 : 3);
        if (taken <= HIGH_CLOCKS) begin
            wait_early_done(name, start, check_edge, offset);
        end else begin
            while (DONE !== 1'b1 && clock_count < start + HIGH_CLOCKS + 2) begin
                @(posedge CLK);
                #1;
            end
            check(clock_count == start + HIGH_CLOCKS,
                  $sformatf("%s: DONE on edge %0d", name, clock_count - start));
            wait_pd_taken(name, start, taken, expect_pass);
        end
        check_held_result({name, ": as DONE rises"}, expect_pass);
        hold_result({name, ": while PD is high"}, expect_pass, 5);
        mid_period();
        PD = 1'b0;
        hold_result({name, ": after PD fell with the enables high"}, expect_pass, 10);
        set_nominal_currents();
        restart_after_hold(name);
    endtask

    task automatic case_pd_last_check();
        for (int check_edge = 1; check_edge <= HIGH_CLOCKS; check_edge++)
            for (int offset = -1; offset <= 1; offset += 2) begin
                set_nominal_currents();
                pair_ratio[0][3] = 1.52;
                pd_in_last_check($sformatf("PD at edge %0d, %0d ns, of a failing last check",
                                           check_edge, offset), check_edge, offset, 1'b0);
            end

        set_nominal_currents();
        pd_in_last_check("PD 1 ns before edge 2 of a passing last check", 2, -1, 1'b0);
        set_nominal_currents();
        pd_in_last_check("PD 1 ns after edge 2 of a passing last check", 2, 1, 1'b1);
    endtask

    // PD first, then both enables. No run starts, the request ends at once with
    // DONE set and PASS low, and an enable falling and rising under PD does the same.
    task automatic case_pd_then_enables();
        int start;

        set_nominal_currents();
        own_window = 1'b1;
        mid_period();
        PD = 1'b1;
        hold_idle("with PD high and the enables low", 5);

        mid_period();
        start = clock_count;
        EN1 = 1'b1;
        EN2 = 1'b1;
        wait_early_done("enables raised under PD", start, 1, -1);
        check_held_result("enables raised under PD", 1'b0);
        hold_result("enables high under PD", 1'b0, SEQUENCE_CLOCKS);

        drop_enables(1'b0, 1'b1, "three clocks after EN2 fell under PD");
        mid_period();
        start = clock_count;
        EN2 = 1'b1;
        wait_early_done("EN2 raised again under PD", start, 1, -1);
        hold_result("EN2 raised again under PD", 1'b0, 10);

        mid_period();
        PD = 1'b0;
        hold_result("after PD fell with the enables high", 1'b0, SEQUENCE_CLOCKS);
        restart_after_hold("enables raised under PD");
    endtask

    // Both enables fall under PD, and PD falls with them low: nothing starts until
    // they rise again.
    task automatic case_pd_enables_fall();
        int start;

        set_nominal_currents();
        start_sequence();
        wait_sel_hi_rises(1);
        own_window = 1'b1;
        mid_period();
        start = clock_count;
        PD = 1'b1;
        wait_early_done("enables falling under PD", start, 1, -1);
        drop_enables(1'b1, 1'b1, "three clocks after the enables fell under PD");
        hold_idle("with PD high and the enables low", 5);
        mid_period();
        PD = 1'b0;
        hold_idle("after PD fell with the enables low", SEQUENCE_CLOCKS);
        own_window = 1'b0;
        run_sequence("full sequence after PD and the enables", 1'b1);
    endtask

    // A finished run keeps its result through PD, and only D falls to 0.
    task automatic case_pd_after_done();
        bit finished;
        int start;

        set_nominal_currents();
        start_sequence();
        wait_done(finished);
        check(finished && PASS === 1'b1, "passing run before PD");
        own_window = 1'b1;
        mid_period();
        start = clock_count;
        PD = 1'b1;
        wait_pd_taken("PD after a passing run", start, 3, 1'b1);
        hold_result("PD after a passing run", 1'b1, 10);
        mid_period();
        PD = 1'b0;
        hold_result("PD after a passing run, released", 1'b1, 10);
        own_window = 1'b0;
        stop_sequence();
    endtask

    // Three inputs
    // Every pair is judged, so one failing code in any pair fails the run, and a dead
    // channel fails the two pairs that use it. A two-input run never steers channel 3
    // and passes with it dead.
    task automatic case_three_inputs();
        set_nominal_currents();
        run_three_inputs("three inputs, every pair passes", 1'b1);

        for (int pair = 0; pair < 3; pair++)
            for (int code = 0; code < 4; code += 3) begin
                set_nominal_currents();
                pair_ratio[pair][code] = 1.30;
                run_three_inputs($sformatf("pair %s, code %0d under the low reference",
                                           pair_names[pair], code), 1'b0);

                set_nominal_currents();
                pair_ratio[pair][code] = 1.52;
                run_three_inputs($sformatf("pair %s, code %0d over the high reference",
                                           pair_names[pair], code), 1'b0);
            end

        for (int channel = 1; channel <= 3; channel++) begin
            set_nominal_currents();
            channel_gain[channel] = 0.0;
            run_three_inputs($sformatf("three inputs with channel %0d dead", channel), 1'b0);
        end

        set_nominal_currents();
        channel_gain[3] = 0.0;
        run_sequence("two inputs with channel 3 dead", 1'b1);

        set_nominal_currents();
        mid_period();
        EN1 = 1'b1;
        EN2 = 1'b1;
        EN3 = 1'b1;
        expect_result("all three enables raised together", 1'b1);
        stop_sequence();
        set_en3(1'b0);
    endtask

    // Run length, counted in edges from the mid-period rise of the enables, or of reset
    // with the enables already high. STEER rises on edge 3 (5 after reset), and DONE
    // PAIR_CLOCKS later for each pair.
    task automatic timed_run(input string name, input bit three_inputs, input bit from_reset);
        int start;
        int steer_edge;
        int done_edge;
        int first_edge;
        int run_length;

        set_nominal_currents();
        first_edge = from_reset ? START_CLOCKS + 2 : START_CLOCKS;
        run_length = first_edge + (three_inputs ? 3 : 1) * PAIR_CLOCKS;

        set_en3(three_inputs);
        if (from_reset) begin
            RST_N = 1'b0;
            EN1   = 1'b1;
            EN2   = 1'b1;
            hold_idle({name, ": in reset with the enables high"}, 3);
            mid_period();
            start = clock_count;
            RST_N = 1'b1;
        end else begin
            mid_period();
            start = clock_count;
            EN1   = 1'b1;
            EN2   = 1'b1;
        end

        steer_edge = 0;
        while (DONE !== 1'b1 && clock_count - start < SEQUENCE_CLOCKS) begin
            @(posedge CLK);
            #1;
            if (STEER !== 3'b000 && steer_edge == 0)
                steer_edge = clock_count - start;
        end
        done_edge = clock_count - start;
        $display("%s: STEER rises on edge %0d, DONE on edge %0d", name, steer_edge, done_edge);
        check(steer_edge == first_edge, $sformatf("%s: STEER rises on edge %0d", name, steer_edge));
        check(done_edge == run_length, $sformatf("%s: DONE rises on edge %0d", name, done_edge));
        check(PASS === 1'b1, $sformatf("%s: PASS = %b", name, PASS));
        stop_sequence();
        set_en3(1'b0);
    endtask

    task automatic case_run_length();
        timed_run("two-input run from the enables", 1'b0, 1'b0);
        timed_run("three-input run from the enables", 1'b1, 1'b0);
        timed_run("two-input run from reset", 1'b0, 1'b1);
        timed_run("three-input run from reset", 1'b1, 1'b1);
    endtask

    // EN3 falls after the second SEL_HI rise of one pair. The run ends with PASS low
    // and STEER held until then, and the result stays, with EN3 low for longer than a
    // run and then high again, until EN1 falls. Were the steers to follow the live
    // enables, a dead channel 3 would pass once EN3 fell in the pair 1-2.
    task automatic drop_en3(input string name, input int pair);
        int start;

        set_en3(1'b1);
        start_sequence();
        wait_pair_rises(pair, 2);
        own_window = 1'b1;
        mid_period();
        start = clock_count;
        EN3 = 1'b0;
        wait_early_done(name, start, 1, -1);
        check_held_result({name, ": as DONE rises"}, 1'b0);
        hold_result({name, ": with EN3 low"}, 1'b0, SEQUENCE_CLOCKS);
        set_en3(1'b1);
        hold_result({name, ": with EN3 high again"}, 1'b0, 20);
        set_nominal_currents();
        restart_after_hold(name);
        set_en3(1'b0);
    endtask

    task automatic case_en3_drop();
        for (int pair = 1; pair <= 3; pair++) begin
            set_nominal_currents();
            drop_en3($sformatf("EN3 falling in the pair %s", pair_names[pair - 1]), pair);
        end

        set_nominal_currents();
        channel_gain[3] = 0.0;
        drop_en3("EN3 falling in the pair 1-2 with channel 3 dead", 1);
    endtask

    // EN3 rising in a two-input run also ends it.
    task automatic case_en3_rise();
        int start;

        set_nominal_currents();
        start_sequence();
        wait_sel_hi_rises(2);
        own_window = 1'b1;
        mid_period();
        start = clock_count;
        EN3 = 1'b1;
        wait_early_done("EN3 rising in a two-input run", start, 1, -1);
        check_held_result("EN3 rising in a two-input run", 1'b0);
        hold_result("EN3 high after a two-input run", 1'b0, 20);
        set_en3(1'b0);
        hold_result("EN3 low again after a two-input run", 1'b0, 20);
        restart_after_hold("EN3 rising in a two-input run");
    endtask

    // A finished run keeps its result, D at 3 included, whatever EN3 does.
    task automatic case_en3_after_done();
        bit finished;

        set_nominal_currents();
        set_en3(1'b1);
        start_sequence();
        wait_done(finished);
        check(finished && PASS === 1'b1, "passing three-input run before EN3 fell");
        for (int change = 0; change < 2; change++) begin
            set_en3(change == 1);
            for (int clock = 0; clock < 20; clock++) begin
                @(posedge CLK);
                #1;
                check(D === 2'd3 && SEL_HI === 1'b0 && CMP_EN === 1'b0 && STEER === 3'b000 &&
                      DONE === 1'b1 && PASS === 1'b1,
                      $sformatf("passing result not held with EN3 = %b (D=%b STEER=%b PASS=%b DONE=%b)",
                                EN3, D, STEER, PASS, DONE));
            end
        end
        stop_sequence();
        set_en3(1'b0);
    endtask

    // Only EN1 and EN2 together start a run, so EN3 alone or with one other enable
    // steers nothing. An enable that falls in the pair 1-3 or 2-3 leaves EN3 high with
    // one other, and STEER must fall with the run and stay low.
    task automatic case_lone_steer();
        set_nominal_currents();
        set_en3(1'b1);
        hold_idle("with EN3 only", SEQUENCE_CLOCKS);
        mid_period();
        EN1 = 1'b1;
        hold_idle("with EN1 and EN3", SEQUENCE_CLOCKS);
        mid_period();
        EN1 = 1'b0;
        EN2 = 1'b1;
        hold_idle("with EN2 and EN3", SEQUENCE_CLOCKS);

        mid_period();
        EN1 = 1'b1;
        wait_pair_rises(2, 1);
        drop_enables(1'b1, 1'b0, "three clocks after EN1 fell in the pair 1-3");
        hold_idle("with EN2 and EN3 after the pair 1-3", SEQUENCE_CLOCKS);

        mid_period();
        EN1 = 1'b1;
        wait_pair_rises(3, 1);
        drop_enables(1'b0, 1'b1, "three clocks after EN2 fell in the pair 2-3");
        hold_idle("with EN1 and EN3 after the pair 2-3", SEQUENCE_CLOCKS);

        mid_period();
        EN1 = 1'b0;
        EN3 = 1'b0;
    endtask

    // Run

    initial begin
        RST_N = 1'b0;
        EN1   = 1'b0;
        EN2   = 1'b0;
        EN3   = 1'b0;
        PD    = 1'b0;
        set_nominal_currents();
        repeat (3) @(posedge CLK);
        mid_period();
        RST_N = 1'b1;
        hold_idle("after reset", 4);

        case_all_pass();
        case_single_failures();
        case_one_enable();
        case_reset_mid_sequence();
        case_cmp_near_edge();
        case_enable_near_edge();
        case_enable_fall();
        case_enable_fall_last_check();
        case_pd_mid_sequence();
        case_pd_near_edges();
        case_pd_last_check();
        case_pd_then_enables();
        case_pd_enables_fall();
        case_pd_after_done();
        case_run_length();
        case_three_inputs();
        case_en3_drop();
        case_en3_rise();
        case_en3_after_done();
        case_lone_steer();

        $display("failures = %0d", failures);
        $finish;
    end

    // A stalled bench ends without the failures line.
    initial begin
        repeat (BENCH_CLOCKS) @(posedge CLK);
        $fatal(1, "bench stopped after %0d clocks", BENCH_CLOCKS);
    end

endmodule
