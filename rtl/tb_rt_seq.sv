// ==============================================================================
// tb_rt_seq.sv  self-checking testbench of the sequencer
// ==============================================================================

`timescale 1ns / 1ps

module tb_rt_seq;

    // The dead time is written here again rather than taken from the DUT,
    // so a wrong DEAD inside rt_seq cannot relax its own checks.
    localparam int  DEAD          = 2;
    localparam int  LATENCY       = DEAD + 1;
    localparam real PERIOD        = 50.0;
    localparam int  RANDOM_STEPS  = 20000;
    localparam int  REPORT_LIMIT  = 20;
    localparam int  SETTLE        = LATENCY + 2;

    localparam int  IDLE    = 0;
    localparam int  OBSERVE = 1;
    localparam int  FORCE   = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] sel = 2'd0;
    logic       obs_en = 1'b0;
    logic       force_en = 1'b0;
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

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Request model
    // ------------------------------------------------------------------------

    // State code 0 is idle, 1 to 4 observe channel 0 to 3, 5 to 8 force
    function automatic int state_code(input logic [1:0] s, input logic o, input logic f);
        if (!o)
            return 0;
        return (f ? 5 : 1) + s;
    endfunction

    function automatic int mode_of(input int code);
        if (code == 0)
            return IDLE;
        return (code < 5) ? OBSERVE : FORCE;
    endfunction

    function automatic logic [5:0] outputs_of(input int code);
        logic [3:0] channel;
        channel = (code == 0) ? 4'b0000 : 4'b0001 << ((code - 1) % 4);
        return {channel, mode_of(code) == OBSERVE, mode_of(code) == FORCE};
    endfunction

    // ------------------------------------------------------------------------
    // Checker state
    // ------------------------------------------------------------------------

    int         failures         = 0;
    bit         armed            = 1'b0;
    bit         reset_seen       = 1'b0;
    int         cycle            = 0;
    int         since_reset      = 0;
    int         age              = 0;
    int         last_code        = 0;
    int         observe_run      = 0;
    bit         reached          = 1'b0;
    int         last_switch_fall = -1000;
    int         last_buf_fall    = -1000;
    int         last_force_fall  = -1000;
    logic [3:0] prev_ch          = 4'b0000;
    logic       prev_buf         = 1'b0;
    logic       prev_force       = 1'b0;

    // Coverage
    int         settled_code     = 0;
    int         transitions [3][3];
    int         made_state  [9];
    int         dead_changes     = 0;
    int         change_run       = 0;
    int         longest_run      = 0;
    int         observe_resets   = 0;
    int         force_resets     = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("%0t  cycle %0d  %s", $time, cycle, message);
    endtask

    // ------------------------------------------------------------------------
    // Reset checks
    // ------------------------------------------------------------------------

    always @(negedge rst_n) begin
        armed      = 1'b1;
        reset_seen = 1'b1;
        if (buf_en === 1'b1)
            observe_resets++;
        if (force_on === 1'b1)
            force_resets++;
        #1;
        if ({ch_on, buf_en, force_on} !== 6'b0)
            fail("outputs not low just after reset was asserted");
    end

    // ------------------------------------------------------------------------
    // Cycle checks, sampled after each rising edge
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        #1;
        if (armed)
            check_cycle();
    end

    task automatic check_cycle();
        int         code;
        logic [5:0] now;
        logic [5:0] expected;
        bit         switch_fell;
        bit         switch_rose;

        cycle++;
        now = {ch_on, buf_en, force_on};

        // A reset that came and went between two samples is handled here too
        if (!rst_n || reset_seen) begin
            if (!rst_n && now !== 6'b0)
                fail("outputs not low during reset");
            reset_seen   = 1'b0;
            since_reset  = 0;
            age          = 0;
            last_code    = 0;
            observe_run  = 0;
            reached      = 1'b0;
            settled_code = 0;
            change_run   = 0;
            {prev_ch, prev_buf, prev_force} = 6'b0;
            if (!rst_n)
                return;
        end
        since_reset++;

        if ($isunknown(now)) begin
            fail($sformatf("unknown output %b", now));
            return;
        end

        // Request age and change coverage
        code = state_code(sel, obs_en, force_en);
        if (code != last_code) begin
            if (age > 0 && age < LATENCY)
                dead_changes++;
            if (age == 1)
                change_run++;
            else
                change_run = 1;
            if (change_run > longest_run)
                longest_run = change_run;
            age     = 1;
            reached = 1'b0;
        end else begin
            age++;
        end
        last_code   = code;
        observe_run = (mode_of(code) == OBSERVE) ? observe_run + 1 : 0;
        expected    = outputs_of(code);

        // Output rules
        if (since_reset <= DEAD && now !== 6'b0)
            fail($sformatf("outputs %b high %0d cycles after reset", now, since_reset));

        if ($countones(ch_on) > 1)
            fail($sformatf("two channels on together (ch_on %b)", ch_on));

        if (buf_en && force_on)
            fail("buf_en and force_on high together");

        switch_fell = |(prev_ch & ~ch_on) || (prev_force && !force_on);
        switch_rose = |(~prev_ch & ch_on) || (!prev_force && force_on);
        if (switch_fell)
            last_switch_fall = cycle;
        if (prev_buf && !buf_en)
            last_buf_fall = cycle;
        if (prev_force && !force_on)
            last_force_fall = cycle;

        if (switch_rose && cycle - last_switch_fall < DEAD)
            fail($sformatf("switch on %0d cycles after a switch fell", cycle - last_switch_fall));

        if (!prev_buf && buf_en && cycle - last_force_fall < DEAD)
            fail($sformatf("buf_en rose %0d cycles after force_on fell", cycle - last_force_fall));

        if (!prev_force && force_on && cycle - last_buf_fall < DEAD)
            fail($sformatf("force_on rose %0d cycles after buf_en fell", cycle - last_buf_fall));

        if (prev_buf && !buf_en && observe_run >= LATENCY)
            fail("buf_en fell while observe stayed requested");

        // The first arrival at a new state must follow a sample with every switch open
        if (code != 0 && now === expected && !reached) begin
            if (prev_ch != 4'b0000 || prev_force)
                fail($sformatf("state %0d made without a break", code));
            reached = 1'b1;
        end

        if (age >= LATENCY) begin
            if (now !== expected)
                fail($sformatf("state %0d not reached after %0d cycles (outputs %b)", code, age, now));
            else if (code != settled_code) begin
                transitions[mode_of(settled_code)][mode_of(code)]++;
                made_state[code]++;
                settled_code = code;
            end
        end

        {prev_ch, prev_buf, prev_force} = now;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    integer seed = 1729;

    function automatic int pick(input int range);
        return ($random(seed) & 32'h7fff_ffff) % range;
    endfunction

    task automatic request(input int code, input int hold);
        if (code == 0) begin
            obs_en   = 1'b0;
            force_en = pick(2);
            sel      = pick(4);
        end else begin
            obs_en   = 1'b1;
            force_en = (code >= 5);
            sel      = (code - 1) % 4;
        end
        repeat (hold) @(negedge clk);
    endtask

    // Asserted off the clock edges so the asynchronous path is the one tested
    task automatic pulse_reset(input int length);
        #(2 + pick(20));
        rst_n = 1'b0;
        repeat (length) @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #10 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (SETTLE) @(negedge clk);

        // Every ordered pair of the nine states
        for (int from = 0; from < 9; from++)
            for (int to = 0; to < 9; to++)
                if (to != from) begin
                    request(from, SETTLE);
                    request(to, SETTLE);
                end

        // Second change inside the dead time, then a third
        for (int first = 0; first < 9; first++)
            for (int hold = 1; hold < LATENCY; hold++)
                for (int second = 0; second < 9; second++) begin
                    request(first, SETTLE);
                    request(second, hold);
                    request((first + second + hold) % 9, hold);
                    request(second, SETTLE);
                end

        // A change on every cycle
        for (int step = 0; step < 40; step++)
            request((step * 5 + 1) % 9, 1);
        request(3, SETTLE);
        for (int step = 0; step < 24; step++)
            request(1 + step % 4, 1);
        request(2, SETTLE);

        // Channel walk inside observe keeps the buffer on
        for (int hold = 1; hold <= SETTLE; hold++)
            for (int channel = 0; channel < 4; channel++)
                request(1 + channel, hold);
        request(0, SETTLE);

        // Idle ignores sel and force_en
        for (int step = 0; step < 16; step++)
            request(0, 1);

        // Reset in every state
        for (int code = 0; code < 9; code++) begin
            request(code, SETTLE);
            pulse_reset(1 + code % 3);
            repeat (SETTLE) @(negedge clk);
        end

        // Fixed-seed random requests
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            int roll;
            int hold;
            roll = pick(100);
            if (roll < 30)
                hold = 1;
            else if (roll < 55)
                hold = 2 + pick(LATENCY - 1);
            else
                hold = LATENCY + pick(8);
            if (pick(200) == 0)
                pulse_reset(1 + pick(3));
            request(pick(10) < 2 ? 0 : pick(9), hold);
        end
        request(0, SETTLE);

        report();
        $finish;
    end

    // ------------------------------------------------------------------------
    // Coverage and result
    // ------------------------------------------------------------------------

    // A check whose case never occurred counts as a failure
    task automatic report();
        string names [3] = '{"idle", "observe", "force"};

        if (cycle == 0)
            fail("no cycle was checked");

        for (int from = 0; from < 3; from++)
            for (int to = 0; to < 3; to++)
                if (!(from == IDLE && to == IDLE) && transitions[from][to] == 0)
                    fail($sformatf("no %s to %s change was made", names[from], names[to]));

        for (int code = 1; code < 9; code++)
            if (made_state[code] == 0)
                fail($sformatf("state %0d was never made", code));

        if (dead_changes == 0)
            fail("no change inside the dead time");
        if (longest_run < 8)
            fail("no run of changes on every cycle");
        if (observe_resets == 0 || force_resets == 0)
            fail("no reset in observe or in force");

        $display("checked %0d cycles, %0d changes inside the dead time, longest run %0d",
                 cycle, dead_changes, longest_run);
        $display("failures = %0d", failures);
    endtask

endmodule
