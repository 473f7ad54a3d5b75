// Conversion control testbench

`timescale 1ns / 1ps

module sar_ctrl_tb;

    // 14 MHz, half period rounded to the picosecond
    localparam realtime HALF_PERIOD    = 35.714;
    localparam realtime PERIOD         = 2 * HALF_PERIOD;
    localparam realtime SETTLE         = 2.0;
    localparam realtime STIMULUS_DELAY = 10.0;
    localparam realtime RELEASE_MARGIN = 5.0;
    localparam realtime AT_ONCE        = 0.001;

    localparam int CLOCKS              = 14;
    localparam int RANDOM_CONVERSIONS  = 1000;
    localparam int PROGRESS_INTERVAL   = 250;
    localparam int PHASE_TIMEOUT       = 40;
    localparam int PD_HOLD_CLOCKS      = 3;
    localparam int PRINTED_FAILURES    = 25;
    localparam int INPUT_CODE_SEED     = 1014;
    localparam int CLOCK_LIMIT         = 2 * CLOCKS * (RANDOM_CONVERSIONS + 4 + 4 * CLOCKS);

    typedef struct packed {
        logic       sample;
        logic       en;
        logic       ln;
        logic       rst;
        logic       cmp_en;
        logic       valid;
        logic [3:0] decision;
    } step_t;

    logic       clk;
    logic       pd;
    logic       dec;
    logic       sample, bias_en, en, ln, rst, cmp_en, valid;
    logic [8:0] up, dn;
    logic [9:0] code;

    sar_ctrl dut (
        .clk, .pd, .dec,
        .sample, .bias_en, .en, .ln, .rst, .cmp_en, .up, .dn, .code, .valid
    );

    int failures;
    int unknown_outputs;
    int checks;
    bit counting_unknowns;
    bit pd_asserted;
    int code_seed = INPUT_CODE_SEED;

    // Look up the controls of each clock and the decision that it captures
    function automatic step_t step_of(input int phase);
        case (phase)
            // sample, en, ln, rst, cmp_en, valid, decision
            0:   return {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0};
            1:   return {1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 4'd0};
            2:   return {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 4'd1};
            3:   return {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 4'd2};
            4:   return {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 4'd3};
            5:   return {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 4'd4};
            6:   return {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 4'd5};
            7:   return {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 4'd6};
            8:   return {1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 4'd0};
            9:   return {1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 4'd7};
            10:  return {1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 4'd8};
            11:  return {1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 4'd9};
            12:  return {1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 4'd10};
            13:  return {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 4'd0};
            default: return 'x;
        endcase
    endfunction

    // Controls in power-down and before the first c0, with the sampler holding
    localparam step_t IDLE = {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0};

    // Reference model state
    bit         model_running;
    bit         model_first;
    int         model_edges;
    int         model_phase;
    logic [8:0] model_up, model_dn;
    logic [9:0] model_result;
    logic [9:0] model_code;
    int         completed_conversions;
    int         expected_conversions;
    bit         seen_decision [1:10][2];

    // Sampled input of the front end
    logic [9:0] input_code;
    logic [9:0] held_code;

    task automatic report_failure(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("logic: FAIL at %0.3f ns: %s", $realtime, message);
        if (failures == PRINTED_FAILURES)
            $display("logic: further failures are counted but not printed");
    endtask

    // Test for x and z by reduction XOR, because $isunknown in this Icarus release can read
    // stale bits past the width of an expression and report a known value as unknown.
    function automatic bit any_unknown(input logic [27:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic bit all_unknown(input logic [9:0] value, input int width);
        for (int index = 0; index < width; index++)
            if (value[index] === 1'b0 || value[index] === 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    // Clear the model as pd does
    task automatic model_reset();
        model_running = 1'b0;
        model_first   = 1'b0;
        model_edges   = 0;
        model_phase   = 0;
        model_up      = '0;
        model_dn      = '0;
        model_result  = 'x;
        model_code    = '0;
    endtask

    // Advance the model by one rising edge
    task automatic model_clock();
        step_t step;
        int    decision;

        if (pd !== 1'b0) return;

        // Wait out the release synchroniser
        if (model_edges < 3) model_edges++;
        if (!model_running) begin
            if (model_edges == 2) begin
                model_running = 1'b1;
                model_first   = 1'b1;
                model_phase   = 0;
            end
            return;
        end

        // Capture the decision of the clock being left
        step     = step_of(model_phase);
        decision = step.decision;
        if (decision != 0) begin
            model_result[10 - decision] = dec;
            if (decision <= 9) begin
                model_dn[9 - decision] = dec;
                model_up[9 - decision] = ~dec;
            end
            if (dec === 1'b0) seen_decision[decision][0] = 1'b1;
            if (dec === 1'b1) seen_decision[decision][1] = 1'b1;
        end

        // Load the code after D10
        if (decision == 10) begin
            model_code = model_result;
            completed_conversions++;
            if (model_result !== held_code)
                report_failure($sformatf("SAR result %b differs from the sampled input %b",
                                         model_result, held_code));
        end

        model_first = 1'b0;
        model_phase = (model_phase + 1) % CLOCKS;
        if (model_phase == 0) begin
            model_up     = '0;
            model_dn     = '0;
            model_result = 'x;
        end
    endtask

    // Compare one output with the model
    task automatic compare(input string name, input logic [9:0] actual, input logic [9:0] expected);
        string clock_name;

        if (counting_unknowns && any_unknown(actual)) unknown_outputs++;
        if (actual !== expected || any_unknown(expected)) begin
            clock_name = "idle";
            if (model_running) clock_name = $sformatf("c%0d", model_phase);
            report_failure($sformatf("%s is %0b, model expects %0b in %s", name, actual, expected,
                                     clock_name));
        end
    endtask

    task automatic compare_outputs();
        step_t step;

        checks++;

        // The first c0 after a release still holds
        step = model_running ? step_of(model_phase) : IDLE;
        if (model_first) step.sample = 1'b0;
        compare("sample",  sample,  step.sample);
        compare("bias_en", bias_en, pd === 1'b0);
        compare("en",      en,      step.en);
        compare("ln",      ln,      step.ln);
        compare("rst",     rst,     step.rst);
        compare("cmp_en",  cmp_en,  step.cmp_en);
        compare("valid",   valid,   step.valid);
        compare("up",      up,      model_up);
        compare("dn",      dn,      model_dn);
        compare("code",    code,    model_code);
    endtask

    // Decide against the array state that up and dn set
    function automatic logic ideal_decision();
        int threshold;

        if (any_unknown({up, dn, held_code})) return 1'bx;
        threshold = 512;
        for (int index = 0; index < 9; index++) begin
            if (dn[index]) threshold += 1 << index;
            if (up[index]) threshold -= 1 << index;
        end
        return held_code >= threshold;
    endfunction

    // Hold the input from the falling edge of sample
    always @(negedge sample) held_code = input_code;

    // Strobe the latch on the falling edge while cmp_en is high
    always @(negedge clk)
        if (cmp_en === 1'b1)      dec <= ideal_decision();
        else if (cmp_en !== 1'b0) dec <= 1'bx;

    // Reset the model with pd
    always @(posedge pd) begin
        pd_asserted = 1'b1;
        model_reset();
    end

    // Check every output twice in each clock
    always @(posedge clk) begin
        model_clock();
        if (pd_asserted) counting_unknowns = 1'b1;
        #(SETTLE) compare_outputs();
        #(PERIOD - 2 * SETTLE) compare_outputs();
    end

    // Check that pd acts at once
    always @(pd) #(AT_ONCE) compare_outputs();

    // Stop the clock after a bound, so a stalled stimulus ends the run without figures
    initial begin
        clk = 1'b0;
        repeat (2 * CLOCK_LIMIT) #(HALF_PERIOD) clk = ~clk;
    end

    // Step the stimulus to a clock of the model
    task automatic run_to_phase(input int phase);
        for (int count = 0; count < PHASE_TIMEOUT; count++) begin
            if (model_running && model_phase == phase) return;
            @(posedge clk);
            #(STIMULUS_DELAY);
        end
        if (!(model_running && model_phase == phase))
            report_failure($sformatf("model never reached c%0d", phase));
    endtask

    task automatic convert(input logic [9:0] value);
        run_to_phase(0);
        input_code = value;
        expected_conversions++;
        run_to_phase(CLOCKS - 1);
        if (model_code !== value)
            report_failure($sformatf("input %0d converted to %b", value, model_code));
    endtask

    function automatic logic [9:0] random_code();
        return $random(code_seed) & 10'h3ff;
    endfunction

    // Release pd a margin before or after a rising edge
    task automatic release_pd(input bit before_edge);
        @(posedge clk);
        if (before_edge) #(PERIOD - RELEASE_MARGIN);
        else             #(RELEASE_MARGIN);
        pd = 1'b0;
    endtask

    // Drop a conversion by pd asserted in one of its clocks
    task automatic interrupt(input int phase, input realtime offset, input bit before_edge);
        run_to_phase(0);
        input_code = random_code();
        run_to_phase(phase);
        #(offset - STIMULUS_DELAY);
        pd = 1'b1;
        if (phase == CLOCKS - 1) expected_conversions++;
        repeat (PD_HOLD_CLOCKS - 1) @(posedge clk);
        release_pd(before_edge);
        convert(random_code());
    endtask

    initial begin
        // Assert pd after a zero delay so that every flop already waits on its edge.
        pd         = 1'bx;
        input_code = '0;
        #0;
        $display("logic: reset test, pd asserted at time 0");
        if (!(all_unknown(sample, 1) && all_unknown(en, 1) && all_unknown(ln, 1)
              && all_unknown(rst, 1) && all_unknown(cmp_en, 1) && all_unknown(valid, 1)
              && all_unknown(up, 9) && all_unknown(dn, 9) && all_unknown(code, 10)))
            report_failure("an output was known before pd, so the reset test did not start from unknown flops");
        pd = 1'b1;
        repeat (PD_HOLD_CLOCKS) @(posedge clk);
        release_pd(1'b0);

        // Convert the end and mid-scale codes
        $display("logic: converting codes 0, 511, 512 and 1023");
        convert(10'd0);
        convert(10'd511);
        convert(10'd512);
        convert(10'd1023);

        // Convert random codes
        for (int count = 1; count <= RANDOM_CONVERSIONS; count++) begin
            convert(random_code());
            if (count % PROGRESS_INTERVAL == 0)
                $display("logic: %0d of %0d random conversions done", count, RANDOM_CONVERSIONS);
        end

        // Assert pd in every clock of a conversion
        for (int phase = 0; phase < CLOCKS; phase++) begin
            $display("logic: pd asserted in c%0d, released 5 ns after and 5 ns before an edge", phase);
            interrupt(phase, 20.0, 1'b0);
            interrupt(phase, 50.0, 1'b1);
        end

        // Require every decision path and every conversion
        for (int decision = 1; decision <= 10; decision++)
            for (int value = 0; value < 2; value++)
                if (!seen_decision[decision][value])
                    report_failure($sformatf("D%0d never decided %0d", decision, value));
        if (completed_conversions != expected_conversions)
            report_failure($sformatf("%0d conversions completed against %0d expected",
                                     completed_conversions, expected_conversions));

        $display("logic: %0d conversions completed, outputs checked at %0d instants",
                 completed_conversions, checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
