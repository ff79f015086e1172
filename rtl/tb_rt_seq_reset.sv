// ==============================================================================
// tb_rt_seq_reset.sv  reset test of the sequencer from unknown inputs
// ==============================================================================

`timescale 1ns / 1ps

module tb_rt_seq_reset;

    localparam real PERIOD    = 50.0;
    localparam real SAMPLE    = 5.0;
    localparam int  RUN       = 200;

    logic       clk       = 1'b0;
    logic       clock_run = 1'b0;
    logic       rst_n     = 1'bx;
    logic [1:0] sel       = 2'bxx;
    logic       obs_en    = 1'bx;
    logic       force_en  = 1'bx;
    logic [3:0] ch_on;
    logic       buf_en;
    logic       force_on;

    rt_seq dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .sel      (sel),
        .obs_en   (obs_en),
        .force_en (force_en),
        .ch_on    (ch_on),
        .buf_en   (buf_en),
        .force_on (force_on)
    );

    always #(PERIOD / 2)
        if (clock_run)
            clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown output count, from the first reset assertion on
    // ------------------------------------------------------------------------

    int unknown_outputs = 0;
    int samples         = 0;
    bit armed           = 1'b0;

    task automatic sample();
        logic [5:0] now;
        now = {ch_on, buf_en, force_on};
        samples++;
        for (int index = 0; index < 6; index++)
            if ($isunknown(now[index]))
                unknown_outputs++;
    endtask

    always @(negedge rst_n) begin
        armed = 1'b1;
        #0.1 sample();
    end

    initial forever begin
        #(SAMPLE);
        if (armed)
            sample();
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    integer seed = 4242;

    task automatic random_inputs();
        sel      = $random(seed);
        obs_en   = $random(seed);
        force_en = $random(seed);
    endtask

    task automatic unknown_inputs();
        sel      = 2'bxx;
        obs_en   = 1'bx;
        force_en = 1'bx;
    endtask

    task automatic random_run(input int cycles);
        repeat (cycles) begin
            random_inputs();
            repeat (1 + ($random(seed) & 3)) @(negedge clk);
        end
    endtask

    initial begin
        // Power-up: flops, reset and inputs unknown, clock stopped
        #20 rst_n = 1'b0;
        #30 clock_run = 1'b1;
        repeat (4) @(negedge clk);

        // Known values arrive only with the release
        random_inputs();
        rst_n = 1'b1;
        random_run(RUN);

        // Reset mid-run, unknown inputs while it is held
        #13 rst_n = 1'b0;
        unknown_inputs();
        repeat (3) @(negedge clk);
        random_run(4);
        unknown_inputs();
        @(negedge clk);
        random_inputs();
        rst_n = 1'b1;
        random_run(RUN);

        // Reset with the clock stopped
        @(posedge clk);
        clock_run = 1'b0;
        #60 rst_n = 1'b0;
        unknown_inputs();
        #60 clock_run = 1'b1;
        @(negedge clk);
        random_inputs();
        rst_n = 1'b1;
        random_run(RUN);

        if (!armed || samples == 0)
            $fatal(1, "reset was never asserted, nothing was sampled");
        $display("sampled %0d times after the first reset", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
