// =============================================================================
// loop_gain_sweep_tb.sv  icp codes of a list of counts, for the model
// =============================================================================

`timescale 1ns / 1ps

module loop_gain_sweep_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;

    logic        clk_ref = 1'b0;
    logic        reset_n = 1'b0;
    logic        clear   = 1'b0;
    logic        start   = 1'b0;
    logic [3:0]  band    = 4'd5;
    logic [4:0]  nint    = '0;
    logic [19:0] frac    = '0;
    logic        preset;
    logic [3:0]  preset_code;
    logic        count_start;
    logic [8:0]  count_length;
    logic        count_done   = 1'b0;
    logic [9:0]  count_result = '0;
    logic [9:0]  kvco_count;
    logic [5:0]  icp;
    logic        in_chord;
    logic        busy;
    logic        done;

    int checks   = 0;
    int failures = 0;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    loop_gain dut (.*);

    // ------------------------------------------------------------------------
    // one case: the low count, then the high count
    // ------------------------------------------------------------------------

    // Each case starts from reset, so that no band's counts are kept.
    task automatic run(input int low, input int high);
        int cycles;
        @(posedge clk_ref);
        #1 reset_n = 1'b0;
        #1 reset_n = 1'b1;
        @(posedge clk_ref);
        #1 start = 1'b1;
        @(posedge clk_ref);
        #1 start = 1'b0;
        for (int reading = 0; reading < 2; reading++) begin
            while (!count_start) begin
                @(posedge clk_ref);
                #1;
            end
            repeat (5) @(posedge clk_ref);
            #1 {count_done, count_result} = {1'b1, 10'(reading == 0 ? low : high)};
            @(posedge clk_ref);
            #1 count_done = 1'b0;
        end
        cycles = 0;
        while (!done && cycles < 2 * PRESET_SETTLE_ACQ + 80) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        checks++;
        if (!done) begin
            failures++;
            $display("FAIL no done after %0d cycles", cycles);
        end
    endtask

    // ------------------------------------------------------------------------
    // cases from cases.txt: nint frac low high, one a line
    // ------------------------------------------------------------------------

    initial begin
        int     file;
        int     read;
        integer case_nint;
        integer case_frac;
        integer low;
        integer high;

        #20 reset_n = 1'b1;
        file = $fopen("cases.txt", "r");
        if (file == 0) begin
            $display("FAIL no cases.txt");
            failures++;
        end else begin
            while (!$feof(file)) begin
                read = $fscanf(file, "%d %d %d %d\n", case_nint, case_frac, low, high);
                // %d reads x and z too, which would pass as codes
                if (read != 4 || ^{case_nint, case_frac, low, high} === 1'bx) begin
                    if (read > 0) begin
                        $display("FAIL unreadable case line");
                        failures++;
                    end
                    break;
                end
                nint = 5'(case_nint);
                frac = 20'(case_frac);
                run(low, high);
                $display("case %0d %0d %0d %0d icp %0d kvco %0d", case_nint, case_frac, low, high,
                         icp, kvco_count);
            end
            $fclose(file);
        end
        $display("loop_gain_sweep_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
