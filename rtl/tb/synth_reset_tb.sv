// =============================================================================
// synth_reset_tb.sv  unknown outputs of the logic around reset
// =============================================================================

`timescale 1ns / 1ps

module synth_reset_tb;

    localparam real PERIOD = 8.0;

    logic        clk_ref    = 1'b0;
    logic        rst_n;
    logic [3:0]  address    = '0;
    logic [15:0] write_data = '0;
    logic        write      = 1'b0;
    logic        read       = 1'b0;
    logic [9:0]  count      = 10'd517;
    logic        early      = 1'b0;
    logic        far        = 1'b0;
    logic        vtune_low  = 1'b0;
    logic        vtune_high = 1'b0;

    logic [15:0] read_data;
    logic        locked;
    logic        cal_fail;
    logic        regulator_en;
    logic [3:0]  band;
    logic [5:0]  icp;
    logic [5:0]  trim;
    logic        preset;
    logic [3:0]  preset_code;
    logic        pump_enable;
    logic        window;
    logic [1:0]  s;
    logic [8:0]  code;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    synth_logic dut (.*);

    // ------------------------------------------------------------------------
    // output bits
    // ------------------------------------------------------------------------

    localparam int WIDTH = 16 + 1 + 1 + 1 + 4 + 6 + 6 + 1 + 4 + 1 + 1 + 2 + 9;

    wire [WIDTH-1:0] outputs = {read_data, locked, cal_fail, regulator_en, band, icp, trim,
                                preset, preset_code, pump_enable, window, s, code};

    // Each bit is tested on its own with ===, since $isunknown misreads
    // concatenations of nets in this Icarus version.
    logic [WIDTH-1:0] seen    = '0;
    int               samples = 0;

    task automatic sample();
        samples++;
        for (int k = 0; k < WIDTH; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) seen[k] = 1'b1;
    endtask

    // the sampler toggles and the counter moves, as they would in a loop
    int seed = 7;

    always @(posedge clk_ref) begin
        early <= $random(seed) & 1;
        if (window) count <= count + 10'd7;
    end

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    int unknown;

    initial begin
        // Reset falls 0.5 ns after time zero, because a value set at time zero
        // gives the flip-flops no edge; it is then held across both clock edges.
        #0.5 rst_n = 1'b0;
        #0.5 sample();
        repeat (6) begin
            @(posedge clk_ref); #1 sample();
            @(negedge clk_ref); #1 sample();
        end

        // release between edges, then a few cycles with the logic idle
        #1.3 rst_n = 1'b1;
        repeat (8) begin
            @(posedge clk_ref); #1 sample();
            @(negedge clk_ref); #1 sample();
        end

        // enable the sequence and read every register once
        @(posedge clk_ref);
        #1 {address, write_data, write} = {4'd0, 16'h0001, 1'b1};
        @(posedge clk_ref);
        #1 write = 1'b0;
        for (int a = 0; a < 16; a++) begin
            #0 {address, read} = {4'(a), 1'b1};
            @(posedge clk_ref); #1 sample();
        end
        read = 1'b0;
        repeat (400) begin
            @(posedge clk_ref); #1 sample();
            @(negedge clk_ref); #1 sample();
        end

        // a second reset in the middle of the sequence
        #1.7 rst_n = 1'b0;
        #0.5 sample();
        repeat (3) begin
            @(posedge clk_ref); #1 sample();
        end
        #2.1 rst_n = 1'b1;
        repeat (8) begin
            @(posedge clk_ref); #1 sample();
            @(negedge clk_ref); #1 sample();
        end

        unknown = 0;
        for (int k = 0; k < WIDTH; k++) unknown += seen[k];
        $display("synth_reset_tb: %0d unknown output bits of %0d in %0d samples", unknown, WIDTH, samples);
        if (unknown != 0) $display("synth_reset_tb: unknown bits %b", seen);
        $finish;
    end

endmodule
