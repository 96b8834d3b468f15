// Sequencer testbench

`timescale 1ns / 1ps

module seq_tb;

    localparam int SETTLE = 32;
    localparam int START = 5;
    localparam real PERIOD = 31.25;
    localparam real INPUT_DELAY = 5.0;
    localparam int RANDOM_SEGMENTS = 3000;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic run = 1'b0;
    logic bias_en;
    logic osc_en;
    logic ready;

    int checks = 0;
    int failures = 0;
    int seed = 32'h5eed_0324;

    pavpierce_seq #(.SETTLE(SETTLE), .START(START)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .run(run),
        .bias_en(bias_en),
        .osc_en(osc_en),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model, kept as the age of the present run request rather than as the design's down-counters.
    typedef enum { MODEL_OFF, MODEL_ON, MODEL_STOP } model_mode_t;

    model_mode_t mode = MODEL_OFF;
    int age = 0;

    int drops_in_bias = 0;
    int drops_in_start = 0;
    int drops_in_run = 0;
    int raises_in_stop = 0;
    int reaches_run = 0;
    int resets_while_on = 0;

    always @(posedge clk) begin
        if (rst_n) begin
            // Count the transitions taken
            if (mode == MODEL_ON && !run && age < SETTLE) drops_in_bias++;
            if (mode == MODEL_ON && !run && age >= SETTLE && age < SETTLE + START) drops_in_start++;
            if (mode == MODEL_ON && !run && age >= SETTLE + START) drops_in_run++;
            if (mode == MODEL_STOP && run) raises_in_stop++;
            if (mode == MODEL_ON && run && age == SETTLE + START - 1) reaches_run++;

            // Step the mode
            case (mode)
                MODEL_OFF: begin
                    if (run) begin
                        mode = MODEL_ON;
                        age = 0;
                    end
                end
                MODEL_ON: begin
                    if (!run) begin
                        mode = age >= SETTLE ? MODEL_STOP : MODEL_OFF;
                    end else if (age < SETTLE + START) begin
                        age = age + 1;
                    end
                end
                MODEL_STOP: begin
                    mode = MODEL_OFF;
                end
            endcase
        end
    end

    always @(negedge rst_n) begin
        if (mode != MODEL_OFF) resets_while_on++;
        mode = MODEL_OFF;
    end

    function automatic logic expected_bias();
        return mode != MODEL_OFF;
    endfunction

    function automatic logic expected_osc();
        return mode == MODEL_ON && age >= SETTLE;
    endfunction

    function automatic logic expected_ready();
        return mode == MODEL_ON && age >= SETTLE + START;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) $display("seq_tb: FAIL at %0t: %s", $realtime, message);
    endtask

    task automatic expect_outputs(input logic bias_wanted, input logic osc_wanted, input logic ready_wanted, input string when);
        checks++;
        if (bias_en !== bias_wanted || osc_en !== osc_wanted || ready !== ready_wanted)
            fail($sformatf("%s: bias_en osc_en ready = %b %b %b, expected %b %b %b",
                           when, bias_en, osc_en, ready, bias_wanted, osc_wanted, ready_wanted));
    endtask

    // Compare every cycle, and hold the outputs low through reset
    always @(negedge clk) begin
        if (rst_n)
            expect_outputs(expected_bias(), expected_osc(), expected_ready(), "cycle");
        else
            expect_outputs(1'b0, 1'b0, 1'b0, "in reset, low clock");
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            #1;
            if (!rst_n) expect_outputs(1'b0, 1'b0, 1'b0, "in reset, after a clock edge");
        end
    end

    // Stimulus helpers
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic drive_run(input logic level, input int count);
        @(posedge clk);
        #(INPUT_DELAY) run = level;
        if (count > 1) cycles(count - 1);
    endtask

    // Assert rst_n at an offset after a rising edge, check it acts before the next edge, and release it mid-cycle.
    task automatic pulse_reset(input real offset, input int edges_held);
        @(posedge clk);
        #(offset) rst_n = 1'b0;
        #0.5 expect_outputs(1'b0, 1'b0, 1'b0, "0.5 ns after reset");
        repeat (edges_held) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
    endtask

    // Count the cycles from bias_en to osc_en and to ready, apart from the model
    task automatic measure_start();
        int bias_edge;
        int osc_edge;
        int ready_edge;
        int edge_count;
        bias_edge = -1;
        osc_edge = -1;
        ready_edge = -1;
        edge_count = 0;
        drive_run(1'b1, 1);
        repeat (SETTLE + START + 8) begin
            @(posedge clk);
            #1;
            edge_count++;
            if (bias_en === 1'b1 && bias_edge < 0) bias_edge = edge_count;
            if (osc_en === 1'b1 && osc_edge < 0) osc_edge = edge_count;
            if (ready === 1'b1 && ready_edge < 0) ready_edge = edge_count;
        end
        checks++;
        if (bias_edge != 1) fail($sformatf("bias_en rose at edge %0d after run, expected 1", bias_edge));
        checks++;
        if (osc_edge - bias_edge != SETTLE) fail($sformatf("osc_en rose %0d cycles after bias_en, expected %0d", osc_edge - bias_edge, SETTLE));
        checks++;
        if (ready_edge - osc_edge != START) fail($sformatf("ready rose %0d cycles after osc_en, expected %0d", ready_edge - osc_edge, START));
    endtask

    // Count the cycles from run low to osc_en and bias_en low, apart from the model
    task automatic measure_stop();
        int osc_edge;
        int bias_edge;
        int edge_count;
        osc_edge = -1;
        bias_edge = -1;
        edge_count = 0;
        drive_run(1'b0, 1);
        repeat (4) begin
            @(posedge clk);
            #1;
            edge_count++;
            if (osc_en === 1'b0 && ready === 1'b0 && osc_edge < 0) osc_edge = edge_count;
            if (bias_en === 1'b0 && bias_edge < 0) bias_edge = edge_count;
        end
        checks++;
        if (osc_edge != 1) fail($sformatf("osc_en and ready fell at edge %0d after run, expected 1", osc_edge));
        checks++;
        if (bias_edge != 2) fail($sformatf("bias_en fell at edge %0d after run, expected 2", bias_edge));
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // Reset from the unknown power-up state, before any clock edge
        $display("seq_tb: reset at power-up");
        #3 rst_n = 1'b0;
        #1 expect_outputs(1'b0, 1'b0, 1'b0, "1 ns after power-up reset");
        cycles(3);
        @(negedge clk);
        #2 rst_n = 1'b1;
        cycles(2);

        $display("seq_tb: start and stop");
        measure_start();
        cycles(5);
        measure_stop();
        cycles(3);

        $display("seq_tb: run dropped during BIAS");
        drive_run(1'b1, 10);
        drive_run(1'b0, 3);
        drive_run(1'b1, SETTLE - 1);
        drive_run(1'b0, 2);
        drive_run(1'b1, SETTLE);
        drive_run(1'b0, 4);

        $display("seq_tb: run dropped during the START wait");
        drive_run(1'b1, SETTLE + 2);
        drive_run(1'b0, 4);
        drive_run(1'b1, SETTLE + START);
        drive_run(1'b0, 4);

        $display("seq_tb: run raised again during STOP and while running");
        drive_run(1'b1, SETTLE + START + 4);
        drive_run(1'b0, 1);
        drive_run(1'b1, SETTLE + START + 4);
        drive_run(1'b0, 2);
        drive_run(1'b1, SETTLE + START + 4);
        drive_run(1'b0, 1);
        drive_run(1'b1, 3);
        drive_run(1'b0, 1);
        drive_run(1'b1, SETTLE + START + 4);

        $display("seq_tb: reset while running and during BIAS");
        pulse_reset(7.3, 0);
        cycles(SETTLE + START + 4);
        pulse_reset(23.9, 3);
        cycles(10);
        pulse_reset(12.1, 1);
        drive_run(1'b0, 5);

        $display("seq_tb: %0d random segments", RANDOM_SEGMENTS);
        repeat (RANDOM_SEGMENTS) begin
            int length;
            case ($unsigned($random(seed)) % 4)
                0: length = 1 + $unsigned($random(seed)) % 3;
                1: length = 1 + $unsigned($random(seed)) % SETTLE;
                2: length = SETTLE - 2 + $unsigned($random(seed)) % (START + 4);
                default: length = SETTLE + START + $unsigned($random(seed)) % 20;
            endcase
            if ($unsigned($random(seed)) % 40 == 0)
                pulse_reset(1.0 + ($unsigned($random(seed)) % 290) / 10.0, $unsigned($random(seed)) % 3);
            drive_run(~run, length);
        end
        drive_run(1'b0, 4);

        // Fail on any transition that the run never reached
        checks++;
        if (drops_in_bias == 0) fail("run never dropped during BIAS");
        checks++;
        if (drops_in_start == 0) fail("run never dropped during the START wait");
        checks++;
        if (drops_in_run == 0) fail("run never dropped while running");
        checks++;
        if (raises_in_stop == 0) fail("run never rose during STOP");
        checks++;
        if (reaches_run == 0) fail("the sequence never reached ready");
        checks++;
        if (resets_while_on == 0) fail("reset never came while the sequence was on");
        $display("seq_tb: coverage: %0d drops in BIAS, %0d in START, %0d while running, %0d raises in STOP, %0d starts, %0d resets while on",
                 drops_in_bias, drops_in_start, drops_in_run, raises_in_stop, reaches_run, resets_while_on);

        $display("seq_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

    // Stop a hung run without a summary
    initial begin
        #(PERIOD * 400000);
        $display("seq_tb: timed out");
        $fatal(1);
    end

endmodule
