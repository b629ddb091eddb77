// ----------------------------------------------------------------------
// chirlev_ctrl_tb.sv    Self-checking bench of the select and mode lines
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module chirlev_ctrl_tb;

    // Inputs change at the falling edge, and the outputs are read a
    // quarter period or more after the rising edge, clear of both.
    localparam real        PERIOD        = 1000.0;
    localparam real        SAMPLE        = 250.0;
    localparam real        EXPECT        = 300.0;
    localparam real        BEFORE        = 400.0;
    localparam real        RESET_CHECK   = 10.0;
    localparam int         SEED          = 7919;
    localparam int         RANDOM_CYCLES = 4000;
    localparam int         SHOWN_ERRORS  = 20;
    localparam logic [6:0] RESET_LINE    = 7'b0000001;
    localparam logic       RESET_RANGE   = 1'b1;
    localparam logic [1:0] RESET_LOOPS   = 2'b11;

    // causes of a fast hold
    localparam int CAUSES     = 5;
    localparam int BY_RESET   = 0;
    localparam int BY_GAIN    = 1;
    localparam int BY_RESTART = 2;
    localparam int BY_WAKE    = 3;
    localparam int BY_LOOP    = 4;

    logic       clk         = 1'b0;
    logic       rst_n       = 1'b1;
    logic [2:0] gain        = 3'bx;
    logic       range_sel   = 1'bx;
    logic [1:0] dcoc_sel    = 2'bx;
    logic       power_down  = 1'bx;
    logic       restart     = 1'bx;
    logic [5:0] fast_length = 6'bx;
    logic [6:0] g;
    logic       rng;
    logic       dcoc1;
    logic       dcoc2;
    logic       fast;
    logic       pd;

    int failures = 0;
    int unknown  = 0;
    int checks   = 0;

    logic       armed  = 1'b0;
    logic [6:0] last_g = RESET_LINE;
    integer     seed   = SEED;

    chirlev_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .gain        (gain),
        .range_sel   (range_sel),
        .dcoc_sel    (dcoc_sel),
        .power_down  (power_down),
        .restart     (restart),
        .fast_length (fast_length),
        .g           (g),
        .rng         (rng),
        .dcoc1       (dcoc1),
        .dcoc2       (dcoc2),
        .fast        (fast),
        .pd          (pd)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------
    // Kept as line numbers rather than a word, and a hold as the clock at
    // which it ends rather than a count, so that it shares no expression
    // with the block under test.
    int   model_line  = 0;
    int   model_new   = 0;
    bit   model_busy  = 1'b0;
    logic model_rng   = RESET_RANGE;
    logic model_dcoc1 = RESET_LOOPS[0];
    logic model_dcoc2 = RESET_LOOPS[1];
    logic model_pd    = 1'b0;
    int   model_clock = 0;
    int   model_end   = 0;

    // coverage of the hold starts
    int   starts[CAUSES];
    int   nested      = 0;
    int   dropped     = 0;
    int   longest     = 0;

    function automatic int line_of(input logic [2:0] code);
        if (code >= 3'd6) return 6;
        return code;
    endfunction

    function automatic logic [6:0] model_g();
        logic [6:0] word;
        word = '0;
        word[model_line] = 1'b1;
        if (model_busy) word[model_new] = 1'b1;
        return word;
    endfunction

    // model_clock counts the rising edges since reset was released, and a
    // hold started at edge n of length L is high after edges n to n+L-1.
    function automatic logic model_fast();
        return model_clock < model_end;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        logic [CAUSES-1:0] cause;
        if (!rst_n) begin
            model_line  = 0;
            model_busy  = 1'b0;
            model_rng   = RESET_RANGE;
            model_dcoc1 = RESET_LOOPS[0];
            model_dcoc2 = RESET_LOOPS[1];
            model_pd    = 1'b0;
            model_clock = 0;
            model_end   = 0;
        end else begin
            // causes, read against the state before this edge
            cause[BY_RESET]   = model_clock == 0;
            cause[BY_GAIN]    = !model_busy && line_of(gain) != model_line;
            cause[BY_RESTART] = restart === 1'b1;
            cause[BY_WAKE]    = model_pd && power_down === 1'b0;
            cause[BY_LOOP]    = (dcoc_sel[0] === 1'b1 && !model_dcoc1) || (dcoc_sel[1] === 1'b1 && !model_dcoc2);

            // holds
            if (power_down === 1'b1) begin
                if (cause != '0) dropped++;
                model_end = 0;
            end else if (cause != '0) begin
                if (fast_length != 0) begin
                    for (int k = 0; k < CAUSES; k++) if (cause[k]) starts[k]++;
                    if (model_fast()) nested++;
                    if (fast_length > longest) longest = fast_length;
                end
                model_end = model_clock + 1 + fast_length;
            end
            model_clock++;

            // registered lines
            model_rng   = range_sel;
            model_dcoc1 = dcoc_sel[0];
            model_dcoc2 = dcoc_sel[1];
            model_pd    = power_down;
            if (model_busy) begin
                model_line = model_new;
                model_busy = 1'b0;
            end else if (line_of(gain) != model_line) begin
                model_new  = line_of(gain);
                model_busy = 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    function automatic void check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= SHOWN_ERRORS)
                $display("mismatch at %0d ns: %s, g %b rng %b dcoc %b%b fast %b pd %b, model g %b rng %b dcoc %b%b fast %b pd %b, gain %b range_sel %b dcoc_sel %b power_down %b restart %b fast_length %0d",
                         $time, what, g, rng, dcoc2, dcoc1, fast, pd,
                         model_g(), model_rng, model_dcoc2, model_dcoc1, model_fast(), model_pd,
                         gain, range_sel, dcoc_sel, power_down, restart, fast_length);
        end
    endfunction

    function automatic void check_known(input string when);
        checks++;
        // Icarus gives $isunknown of a concatenation as 1, so each output
        // is asked on its own.
        if ($isunknown(g) || $isunknown(rng) || $isunknown(dcoc1) || $isunknown(dcoc2) ||
            $isunknown(fast) || $isunknown(pd)) begin
            unknown++;
            if (unknown <= SHOWN_ERRORS)
                $display("x or z at %0d ns: g %b rng %b dcoc1 %b dcoc2 %b fast %b pd %b %s",
                         $time, g, rng, dcoc1, dcoc2, fast, pd, when);
        end
    endfunction

    function automatic void check_lines();
        check(g === model_g(), "g differs from the model");
        check(rng === model_rng, "rng differs from the model");
        check($countones(g) >= 1, "no select line high");
        check($countones(g) <= 2, "more than two select lines high");
        check(dcoc1 === model_dcoc1, "dcoc1 differs from the model");
        check(dcoc2 === model_dcoc2, "dcoc2 differs from the model");
        check(pd === model_pd, "pd differs from the model");
        check(fast === model_fast(), "fast differs from the model");
        check(!(fast === 1'b1 && pd === 1'b1), "fast high in power-down");
    endfunction

    // A line may fall only in a cycle where none rises, so the new line
    // must have been high for a clock before the old one falls.
    function automatic void check_make_before_break();
        logic [6:0] rose, fell;
        rose = g & ~last_g;
        fell = last_g & ~g;
        check(rose == '0 || fell == '0, "a line rises and another falls in the same clock");
    endfunction

    // every cycle
    always @(posedge clk) begin
        #(SAMPLE);
        if (armed) begin
            check_known(rst_n ? "in operation" : "in reset");
            check_lines();
            check_make_before_break();
            last_g = g;
        end
    end

    // Every assertion of reset is checked before the next clock edge,
    // because the reset must act without one. The jump to the reset line
    // is exempt from the make-before-break check.
    always @(negedge rst_n) begin
        armed = 1'b1;
        #(RESET_CHECK);
        check_known("after reset is applied");
        check_lines();
        check(g === RESET_LINE, "g is not the reset line without a clock");
        check(rng === RESET_RANGE, "rng is not the reset range without a clock");
        check({dcoc2, dcoc1} === RESET_LOOPS, "dcoc1 and dcoc2 are not high without a clock");
        check(fast === 1'b0, "fast is not low without a clock");
        check(pd === 1'b0, "pd is not low without a clock");
        last_g = g;
    end

    // ------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------
    task automatic drive(input logic [2:0] code, input logic range);
        @(negedge clk);
        gain      = code;
        range_sel = range;
    endtask

    // Sets the mode inputs at once, so it follows a drive or an idle.
    task automatic set_modes(input logic [1:0] loops, input logic power, input logic again,
                             input logic [5:0] length);
        dcoc_sel    = loops;
        power_down  = power;
        restart     = again;
        fast_length = length;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // Waits for the next clock edge and checks g against a written value.
    task automatic expect_g(input logic [6:0] word, input string what);
        @(posedge clk);
        #(EXPECT);
        check(g === word, what);
    endtask

    // Checks fast at the next clock edges: high in clocks first to length
    // of a hold, then low for one.
    task automatic expect_hold_from(input int first, input int length, input string what);
        for (int k = first; k <= length; k++) begin
            @(posedge clk);
            #(EXPECT);
            check(fast === 1'b1, $sformatf("%s, clock %0d of %0d is high", what, k, length));
        end
        @(posedge clk);
        #(EXPECT);
        check(fast === 1'b0, $sformatf("%s, low after %0d clocks", what, length));
    endtask

    // Checks that fast stays low at the next clock edges.
    task automatic expect_no_hold(input int cycles, input string what);
        repeat (cycles) begin
            @(posedge clk);
            #(EXPECT);
            check(fast === 1'b0, what);
        end
    endtask

    // Raises restart for one clock and checks the hold it starts.
    task automatic expect_restart(input int length, input string what);
        restart = 1'b1;
        @(posedge clk);
        #(EXPECT);
        check(fast === (length > 0), $sformatf("%s, fast at the restart", what));
        @(negedge clk);
        restart = 1'b0;
        if (length > 0) expect_hold_from(2, length, what);
        else            expect_no_hold(2, what);
    endtask

    // Checks that the mode lines keep their old values up to the clock
    // edge and take the new ones at it.
    task automatic expect_modes(input logic [1:0] old_loops, input logic old_pd,
                                input logic [1:0] new_loops, input logic new_pd, input string what);
        #(BEFORE);
        check({dcoc2, dcoc1} === old_loops && pd === old_pd, $sformatf("%s, old values before the clock", what));
        @(posedge clk);
        #(EXPECT);
        check({dcoc2, dcoc1} === new_loops && pd === new_pd, $sformatf("%s, new values after one clock", what));
    endtask

    // Asserts reset after the given delay, holds it for the given number
    // of rising edges and releases it at a falling edge, clear of the clock.
    task automatic reset_pulse(input real delay, input int cycles);
        #(delay);
        rst_n = 1'b0;
        repeat (cycles) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    function automatic logic [6:0] word_of(input int line);
        return 7'b1 << line;
    endfunction

    function automatic int draw(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Hold lengths weighted to the short ones, with the ends of the range.
    function automatic logic [5:0] draw_length();
        case (draw(5))
            0:       return 6'd0;
            1:       return 6'd1 + draw(3);
            2:       return 6'd4 + draw(13);
            3:       return draw(64);
            default: return draw(2) ? 6'd63 : 6'd1;
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        int          from_line, to_line;
        logic [2:0]  code;
        logic        range;
        logic [1:0]  loops;
        logic        power;
        logic [5:0]  length;

        // The flip-flops start unknown, as at power-up, and the first
        // reset comes with the inputs unknown too.
        #100;
        rst_n = 1'b0;
        idle(3);
        check(g === 7'b0000001 && rng === 1'b1, "reset values with unknown inputs");
        check(dcoc1 === 1'b1 && dcoc2 === 1'b1 && fast === 1'b0 && pd === 1'b0,
              "reset mode values with unknown inputs");
        drive(3'd5, 1'b0);
        set_modes(2'b00, 1'b1, 1'b1, 6'd2);
        idle(2);
        check(g === 7'b0000001 && rng === 1'b1, "reset values held against code 5 and range 0");
        check(dcoc1 === 1'b1 && dcoc2 === 1'b1 && fast === 1'b0 && pd === 1'b0,
              "reset mode values held against opened loops, power-down and restart");
        set_modes(2'b11, 1'b0, 1'b0, 6'd2);
        rst_n = 1'b1;
        expect_g(7'b0100001, "first clock after reset adds the 30 dB line");
        check(rng === 1'b0, "range follows range_sel after reset");
        check(fast === 1'b1, "first clock after reset raises fast");
        expect_g(7'b0100000, "second clock after reset drops the 0 dB line");
        check(fast === 1'b1, "fast holds for the second clock of two");

        // every ordered pair of codes
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                drive(from[2:0], from[0]);
                idle(3);
                from_line = line_of(from[2:0]);
                to_line   = line_of(to[2:0]);
                check(g === word_of(from_line), $sformatf("code %0d settled", from));
                drive(to[2:0], to[0]);
                if (from_line == to_line) begin
                    expect_g(word_of(from_line), $sformatf("code %0d to %0d holds its line", from, to));
                    expect_g(word_of(from_line), $sformatf("code %0d to %0d still holds its line", from, to));
                end else begin
                    expect_g(word_of(from_line) | word_of(to_line),
                             $sformatf("code %0d to %0d raises the new line first", from, to));
                    expect_g(word_of(to_line), $sformatf("code %0d to %0d then drops the old line", from, to));
                end
                expect_g(word_of(to_line), $sformatf("code %0d to %0d stays", from, to));
            end
        end

        // code 7 gives 36 dB
        drive(3'd0, 1'b1);
        idle(3);
        drive(3'd7, 1'b1);
        idle(3);
        check(g === 7'b1000000, "code 7 selects the 36 dB line");

        // reset in the overlap clock of a change
        drive(3'd2, 1'b0);
        idle(3);
        drive(3'd5, 1'b0);
        expect_g(7'b0100100, "change 2 to 5 overlaps");
        reset_pulse(400.0, 2);
        expect_g(7'b0100001, "after reset the pending code 5 adds its line");
        expect_g(7'b0100000, "and then drops the reset line");

        // reset in the clock after a change ends
        drive(3'd1, 1'b1);
        idle(3);
        drive(3'd4, 1'b1);
        expect_g(7'b0010010, "change 1 to 4 overlaps");
        expect_g(7'b0010000, "change 1 to 4 ends");
        reset_pulse(400.0, 1);
        expect_g(7'b0010001, "after reset code 4 adds its line");
        expect_g(7'b0010000, "and then drops the reset line");

        // range change during a gain change
        drive(3'd1, 1'b1);
        idle(3);
        drive(3'd4, 1'b0);
        expect_g(7'b0010010, "change 1 to 4 with the range overlaps");
        check(rng === 1'b0, "range falls in the overlap clock");
        range_sel = 1'b1;
        expect_g(7'b0010000, "change 1 to 4 with the range ends");
        check(rng === 1'b1, "range rises as the old line falls");

        // new code in the overlap clock
        drive(3'd0, 1'b1);
        idle(3);
        drive(3'd3, 1'b1);
        expect_g(7'b0001001, "change 0 to 3 overlaps");
        gain = 3'd6;
        expect_g(7'b0001000, "change 0 to 3 ends before code 6 is taken");
        expect_g(7'b1001000, "code 6 adds its line after the change");
        expect_g(7'b1000000, "code 6 drops line 3");

        // code back to the old one in the overlap clock
        drive(3'd2, 1'b1);
        idle(3);
        drive(3'd4, 1'b1);
        expect_g(7'b0010100, "change 2 to 4 overlaps");
        gain = 3'd2;
        expect_g(7'b0010000, "change 2 to 4 ends");
        expect_g(7'b0010100, "code 2 again adds its line");
        expect_g(7'b0000100, "code 2 again drops line 4");

        // A code that arrives in the overlap clock and is withdrawn in the
        // clock after the change is never taken.
        drive(3'd1, 1'b1);
        idle(3);
        drive(3'd5, 1'b1);
        expect_g(7'b0100010, "change 1 to 5 overlaps");
        gain = 3'd3;
        expect_g(7'b0100000, "change 1 to 5 ends with code 3 waiting");
        gain = 3'd5;
        expect_g(7'b0100000, "code 3 withdrawn after the change is not taken");

        // ------------------------------------------------------------------
        // Fast holds, one cause at a time
        // ------------------------------------------------------------------
        // hold of the first clock after reset
        drive(3'd0, 1'b1);
        set_modes(2'b11, 1'b0, 1'b0, 6'd5);
        idle(70);
        reset_pulse(300.0, 2);
        expect_hold_from(1, 5, "first clock after reset");

        // hold of a gain change
        drive(3'd3, 1'b1);
        fast_length = 6'd4;
        expect_hold_from(1, 4, "gain change 0 to 3");
        drive(3'd3, 1'b0);
        expect_no_hold(3, "a range change starts no hold");
        drive(3'd7, 1'b0);
        idle(8);
        drive(3'd6, 1'b0);
        expect_no_hold(3, "code 6 after code 7 raises no line and starts no hold");

        // hold of a restart, one clock high and three clocks high
        idle(1);
        fast_length = 6'd3;
        expect_restart(3, "one restart");
        idle(1);
        restart = 1'b1;
        idle(2);
        expect_restart(3, "the last clock of a restart held for three");

        // hold of the clock that lowers pd
        idle(1);
        power_down = 1'b1;
        expect_modes(2'b11, 1'b0, 2'b11, 1'b1, "power_down raises pd");
        check(fast === 1'b0, "power-down starts no hold");
        idle(4);
        power_down = 1'b0;
        expect_modes(2'b11, 1'b1, 2'b11, 1'b0, "power_down lowers pd");
        check(fast === 1'b1, "the clock that lowers pd raises fast");
        expect_hold_from(2, 3, "wake-up from power-down");

        // holds of the clocks that raise dcoc1 and dcoc2
        idle(1);
        dcoc_sel = 2'b10;
        expect_modes(2'b11, 1'b0, 2'b10, 1'b0, "dcoc_sel 0 lowers dcoc1");
        check(fast === 1'b0, "opening the biquad's loop starts no hold");
        idle(3);
        dcoc_sel = 2'b11;
        expect_modes(2'b10, 1'b0, 2'b11, 1'b0, "dcoc_sel 0 raises dcoc1");
        check(fast === 1'b1, "closing the biquad's loop raises fast");
        expect_hold_from(2, 3, "closing the biquad's loop");
        idle(1);
        dcoc_sel = 2'b01;
        expect_modes(2'b11, 1'b0, 2'b01, 1'b0, "dcoc_sel 1 lowers dcoc2");
        check(fast === 1'b0, "opening the PGA's loop starts no hold");
        idle(3);
        dcoc_sel = 2'b10;
        expect_modes(2'b01, 1'b0, 2'b10, 1'b0, "dcoc_sel 1 raises dcoc2 as dcoc1 falls");
        check(fast === 1'b1, "closing the PGA's loop raises fast");
        expect_hold_from(2, 3, "closing the PGA's loop");
        idle(1);
        dcoc_sel = 2'b00;
        idle(3);
        dcoc_sel = 2'b11;
        expect_modes(2'b00, 1'b0, 2'b11, 1'b0, "dcoc_sel raises both loops");
        check(fast === 1'b1, "closing both loops raises fast");
        expect_hold_from(2, 3, "closing both loops");

        // ------------------------------------------------------------------
        // Fast holds restarted, of the ends of the range, and in reset
        // ------------------------------------------------------------------
        // Each hold below starts at edge n and is restarted before edge n+6,
        // at which it would end.
        idle(1);
        fast_length = 6'd6;

        // restart in the fourth clock of a hold
        restart = 1'b1;
        idle(1);
        restart = 1'b0;
        idle(2);
        expect_restart(6, "a restart in the fourth clock of a hold of six");

        // gain change in the fifth clock of a hold
        idle(1);
        restart = 1'b1;
        idle(1);
        restart = 1'b0;
        idle(3);
        gain = 3'd2;
        expect_hold_from(1, 6, "a gain change in the fifth clock of a hold of six");

        // gain change in the last clock of a hold
        idle(1);
        restart = 1'b1;
        idle(1);
        restart = 1'b0;
        idle(4);
        gain = 3'd4;
        expect_hold_from(1, 6, "a gain change in the sixth clock of a hold of six");

        // loop closed in the fourth clock of the wake-up's hold
        idle(1);
        dcoc_sel   = 2'b00;
        power_down = 1'b1;
        idle(3);
        power_down = 1'b0;
        idle(3);
        dcoc_sel = 2'b01;
        expect_hold_from(1, 6, "a loop closed in the fourth clock of the wake-up's hold");

        // fast_length is read at a start only
        idle(1);
        restart = 1'b1;
        idle(1);
        restart     = 1'b0;
        fast_length = 6'd1;
        expect_hold_from(2, 6, "fast_length changed from 6 to 1 in a hold of six");

        // A start with fast_length 0 ends a running hold.
        idle(1);
        fast_length = 6'd6;
        restart     = 1'b1;
        idle(1);
        restart     = 1'b0;
        fast_length = 6'd0;
        idle(2);
        gain = 3'd5;
        expect_no_hold(3, "a gain change with fast_length 0 in the fourth clock of a hold ends it");

        // lengths 0, 1 and 63
        idle(1);
        expect_restart(0, "a restart with fast_length 0 starts no hold");
        idle(1);
        gain = 3'd0;
        expect_no_hold(3, "a gain change with fast_length 0 starts no hold");
        idle(1);
        fast_length = 6'd1;
        expect_restart(1, "a hold of one clock");
        idle(1);
        gain = 3'd6;
        expect_hold_from(1, 1, "a gain change with a hold of one clock");
        idle(1);
        fast_length = 6'd63;
        expect_restart(63, "a hold of 63 clocks");

        // Power-down ends a hold and drops the starts within it.
        idle(1);
        dcoc_sel = 2'b01;
        restart  = 1'b1;
        idle(1);
        restart = 1'b0;
        idle(3);
        power_down = 1'b1;
        expect_modes(2'b01, 1'b0, 2'b01, 1'b1, "power_down in a hold raises pd");
        check(fast === 1'b0, "fast falls as pd rises");
        idle(1);
        gain    = 3'd1;
        restart = 1'b1;
        expect_no_hold(4, "a gain change and a restart in power-down start no hold");
        idle(1);
        restart  = 1'b0;
        dcoc_sel = 2'b11;
        idle(2);
        fast_length = 6'd4;
        power_down  = 1'b0;
        expect_hold_from(1, 4, "the wake-up after starts dropped in power-down");

        // reset in the middle of a hold
        idle(1);
        fast_length = 6'd10;
        restart     = 1'b1;
        idle(1);
        restart = 1'b0;
        idle(4);
        fast_length = 6'd3;
        reset_pulse(300.0, 1);
        expect_hold_from(1, 3, "the first clock after a reset in a hold of ten");

        // mode lines follow their inputs with one clock of registration
        for (int word = 0; word < 8; word++) begin
            loops = word[1:0];
            power = word[2];
            drive(3'd1, 1'b0);
            set_modes(loops, power, 1'b0, 6'd0);
            idle(2);
            loops = ~word[1:0];
            power = ~word[2];
            set_modes(loops, power, 1'b0, 6'd0);
            expect_modes(word[1:0], word[2], loops, power, $sformatf("mode lines from %03b", word));
        end

        // seeded random stimulus
        code   = gain;
        range  = range_sel;
        loops  = dcoc_sel;
        power  = 1'b0;
        length = 6'd8;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if (draw(3) == 0) code = draw(8);
            if (draw(8) == 0) range = ~range;
            if (draw(40) == 0) loops = draw(4);
            if (draw(80) == 0) power = ~power;
            if (draw(30) == 0) length = draw_length();
            if (draw(100) == 0) begin
                reset_pulse(50.0 + draw(400), 1 + draw(3));
            end else begin
                drive(code, range);
                set_modes(loops, power, draw(25) == 0, length);
            end
        end
        idle(3);

        // coverage of the holds
        check(starts[BY_RESET] > 0, "no hold started at the first clock after reset");
        check(starts[BY_GAIN] > 0, "no hold started by a gain change");
        check(starts[BY_RESTART] > 0, "no hold started by a restart");
        check(starts[BY_WAKE] > 0, "no hold started by the clock that lowers pd");
        check(starts[BY_LOOP] > 0, "no hold started by a loop enable");
        check(nested > 0, "no hold started inside another");
        check(dropped > 0, "no start dropped in power-down");
        check(longest == 63, "no hold of 63 clocks");

        $display("failures = %0d", failures);
        $display("unknown = %0d", unknown);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
