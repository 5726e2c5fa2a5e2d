`timescale 1ns / 1ns

module pigvolt_seq_tb;

    localparam int SETTLE = 8;
    localparam int SAMPLE = 4;
    localparam int TIMEOUT = 32;
    localparam int HALF_PERIOD = 15259;
    localparam int PERIOD = 2 * HALF_PERIOD;

    // edges with running high up to the closing one: two in the synchroniser, one into SETTLING, SETTLE in the count
    localparam int SETTLED_EDGES = SETTLE + 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sleep = 1'b0;
    logic hold0 = 1'b0;
    logic hold1 = 1'b0;
    logic running_d = 1'b0;
    wire hdr_off, smp_open, ready;

    // the synthesised netlist has the default counts built in
`ifdef GATE_LEVEL
    pigvolt_seq dut (.*);
`else
    pigvolt_seq #(.SETTLE(SETTLE), .SAMPLE(SAMPLE), .TIMEOUT(TIMEOUT)) dut (.*);
`endif

    always #HALF_PERIOD clk = ~clk;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 100)
            $display("check failed at %0t: %s", $time, what);
    endtask

    // model of the reference, in 1 us steps
    int seed = 7919;
    int run_delay_us, settle_us, fall_delay_us;
    int on_us = 0, off_us = 0, high_us = 0, drop_us = 0;
    bit core_dead = 0;
    bit core_settled = 0;
    time run_fall_time = 0;

    function automatic int draw(input int low, input int high);
        return low + ({$random(seed)} % (high - low + 1));
    endfunction

    always #1000 begin
        if (hdr_off !== 1'b0) begin
            core_settled = 0;
            on_us = 0;
            high_us = 0;
            if (off_us == 0)
                fall_delay_us = draw(2, 20);
            off_us++;
            if (running_d && off_us >= fall_delay_us)
                running_d = 0;
        end else begin
            off_us = 0;
            if (on_us == 0) begin
                run_delay_us = draw(20, 250);
                settle_us = draw(10, 200);
            end
            on_us++;
            if (drop_us > 0) begin
                drop_us--;
                if (running_d)
                    run_fall_time = $time;
                running_d = 0;
                core_settled = 0;
                high_us = 0;
                on_us = 0;
            end else if (!core_dead && on_us >= run_delay_us) begin
                running_d = 1;
                high_us++;
                if (high_us >= settle_us)
                    core_settled = 1;
            end
        end
    end

    // what the sequencer sees at each rising edge
    int wake_edges = 0, run_edges = 0, first_run_edge = 0, sleep_edges = 0;
    logic [1:0] hold_edge;
    logic sleep_edge;
    bit reset_seen = 1;

    always @(posedge clk) begin
        hold_edge = {hold1, hold0};
        sleep_edge = sleep;
        sleep_edges = sleep ? sleep_edges + 1 : 0;
        if (hdr_off === 1'b0) begin
            wake_edges++;
            if (running_d) begin
                run_edges++;
                if (first_run_edge == 0)
                    first_run_edge = wake_edges;
            end else begin
                run_edges = 0;
            end
        end else begin
            wake_edges = 0;
            run_edges = 0;
            first_run_edge = 0;
        end
    end

    always @(negedge rst_n) reset_seen = 1;

    // coverage
    int cover_start = 0, cover_entry = 0, cover_change_up = 0, cover_change_down = 0;
    int cover_change_late = 0, cover_release = 0, cover_drop_settle = 0, cover_drop_sample = 0;
    int cover_timeout = 0, cover_recovery = 0, cover_reset_hold = 0;
    int cover_hold[4] = '{0, 0, 0, 0};

    // invariants, read between edges
    logic last_hdr_off = 0, last_smp_open = 0, last_ready = 0;
    bit starting = 1, timed_out = 0;
    int hold_clocks = 0, hold_edge_index = 0, change_edge = 0, release_edge = 0, closed_clocks = 0;
    logic [1:0] hold_start, hold_least;
    bit hold_cut = 0, hold_changed_up = 0, hold_changed_down = 0, closed_in_sleep = 0, entering = 0;

    function automatic int hold_length(input logic [1:0] code);
        return 256 << (2 * code);
    endfunction

    function automatic bit fell_recently();
        return run_fall_time != 0 && $time - run_fall_time <= 3 * PERIOD;
    endfunction

    always @(negedge clk) begin
        if (reset_seen || !rst_n) begin
            if (rst_n)
                reset_seen = 0;
            starting = 1;
            timed_out = 0;
            closed_in_sleep = 0;
            entering = 0;
            hold_clocks = 0;
            closed_clocks = 0;
        end else begin
            if ((hdr_off ^ smp_open ^ ready) === 1'bx)
                fail("an output is unknown");

            if (hdr_off && !smp_open)
                fail("header off with the switch closed");

            // header off
            if (hdr_off && !last_hdr_off) begin
                if (!last_smp_open)
                    fail("header turned off without the switch open for a clock");
                hold_clocks = 1;
                hold_edge_index = 0;
                hold_start = hold_edge;
                hold_least = hold_edge;
                change_edge = 0;
                hold_cut = 0;
                hold_changed_up = 0;
                hold_changed_down = 0;
                if (entering)
                    cover_entry++;
                entering = 0;
            end else if (hdr_off) begin
                hold_clocks++;
                hold_edge_index++;
                if (hold_edge < hold_least) begin
                    hold_least = hold_edge;
                    change_edge = hold_edge_index;
                    hold_changed_down = 1;
                end
                if (hold_edge > hold_start)
                    hold_changed_up = 1;
                if (!sleep_edge && !hold_cut) begin
                    hold_cut = 1;
                    release_edge = hold_edge_index;
                end
            end

            // hold ended
            if (!hdr_off && last_hdr_off && hold_clocks > 0) begin
                int expected;
                expected = hold_length(hold_least);
                if (change_edge + 1 > expected)
                    expected = change_edge + 1;
                // sleep reaches the state through its synchroniser, two clocks
                if (hold_cut && release_edge + 2 < expected)
                    expected = release_edge + 2;
                if (hold_cut) begin
                    if (hold_clocks != expected)
                        fail($sformatf("hold cut by sleep at clock %0d lasted %0d clocks, not %0d",
                                       release_edge, hold_clocks, expected));
                    else
                        cover_release++;
                end else if (hold_clocks != expected) begin
                    fail($sformatf("hold of code %0d (least %0d, changed at clock %0d) lasted %0d clocks, not %0d",
                                   hold_start, hold_least, change_edge, hold_clocks, expected));
                end else if (hold_changed_down && change_edge + 1 > hold_length(hold_least)) begin
                    cover_change_late++;
                end else if (hold_changed_down) begin
                    cover_change_down++;
                end else if (hold_changed_up) begin
                    cover_change_up++;
                end else begin
                    cover_hold[hold_start]++;
                end
                hold_clocks = 0;
            end

            // switch closed
            if (!smp_open && last_smp_open) begin
                if (run_edges < SETTLED_EDGES)
                    fail($sformatf("switch closed after %0d clocks of running with the header on, not %0d",
                                   run_edges, SETTLED_EDGES));
                closed_clocks = 0;
                closed_in_sleep = 1;
            end
            if (!smp_open) begin
                closed_clocks++;
                if (!sleep_edge)
                    closed_in_sleep = 0;
            end

            // pin against an unsettled core
            if (!smp_open && !core_settled && !starting && !fell_recently())
                fail("switch closed onto a core that has not settled");

            // switch opened
            if (smp_open && !last_smp_open) begin
                if (!last_ready)
                    fail("switch opened while ready was low");
                if (sleep_edges < 3 && !fell_recently())
                    fail("switch opened with sleep low");
                if (closed_in_sleep && !fell_recently() && closed_clocks != SAMPLE)
                    fail($sformatf("sample lasted %0d clocks, not %0d", closed_clocks, SAMPLE));
                entering = !closed_in_sleep;
            end

            // ready
            if (ready && !last_ready) begin
                if (run_edges < SETTLED_EDGES)
                    fail($sformatf("ready rose after %0d clocks of running, not %0d", run_edges, SETTLED_EDGES));
                if (starting)
                    cover_start++;
                if (timed_out)
                    cover_recovery++;
                starting = 0;
                timed_out = 0;
            end
            if (!ready && last_ready) begin
                if (wake_edges != TIMEOUT || (first_run_edge != 0 && first_run_edge < TIMEOUT - 1))
                    fail($sformatf("ready fell %0d clocks into a wake, running seen at clock %0d",
                                   wake_edges, first_run_edge));
                else
                    cover_timeout++;
                timed_out = 1;
            end
            if (ready && !hdr_off && wake_edges == TIMEOUT && first_run_edge == 0)
                fail("ready still high at the timeout");
        end
        last_hdr_off = hdr_off;
        last_smp_open = smp_open;
        last_ready = ready;
    end

    // stimulus
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    typedef enum {HEADER_OFF, SWITCH_OPEN, READY, RUNNING} probe_t;

    function automatic logic probe(input probe_t which);
        case (which)
            HEADER_OFF: return hdr_off;
            SWITCH_OPEN: return smp_open;
            READY: return ready;
            default: return running_d;
        endcase
    endfunction

    task automatic wait_for(input string what, input int limit, input probe_t which, input logic level);
        int waited = 0;
        while (probe(which) !== level && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (probe(which) !== level)
            fail($sformatf("%s did not come within %0d clocks", what, limit));
    endtask

    task automatic hold_starts();
        wait_for("header off", 20000, HEADER_OFF, 1'b1);
    endtask

    task automatic hold_ends();
        wait_for("end of hold", 20000, HEADER_OFF, 1'b0);
    endtask

    task automatic set_hold(input logic [1:0] code);
        {hold1, hold0} = code;
    endtask

    initial begin
        int code;

        // start-up from reset
        clocks(3);
        rst_n = 1;
        wait_for("ready after reset", 100, READY, 1'b1);
        clocks(20);

        // sleep entry and each hold
        sleep = 1;
        for (code = 0; code < 4; code++) begin
            set_hold(code[1:0]);
            hold_starts();
            hold_ends();
            if (code == 0) begin
                hold_starts();
                hold_ends();
            end
        end

        // a hold shortened, one shortened past its new count and one lengthened
        set_hold(3);
        hold_starts();
        clocks(100);
        set_hold(0);
        hold_ends();

        set_hold(2);
        hold_starts();
        clocks(2000);
        set_hold(1);
        hold_ends();

        set_hold(0);
        hold_starts();
        clocks(50);
        set_hold(2);
        hold_ends();
        set_hold(0);

        // sleep released during a hold
        hold_starts();
        clocks(100);
        sleep = 0;
        hold_ends();
        wait_for("switch closed after sleep released", 100, SWITCH_OPEN, 1'b0);
        clocks(200);
        sleep = 1;

        // running falls while settling
        hold_starts();
        hold_ends();
        wait_for("running after the wake", 100, RUNNING, 1'b1);
        clocks(3);
        if (smp_open && !hdr_off && running_d)
            cover_drop_settle++;
        drop_us = 60;

        // running falls during a sample
        hold_starts();
        hold_ends();
        wait_for("switch closed for a sample", 100, SWITCH_OPEN, 1'b0);
        if (!smp_open && sleep)
            cover_drop_sample++;
        drop_us = 60;
        clocks(3);
        if (!smp_open)
            fail("switch still closed three clocks after running fell during a sample");

        // a wake whose core never starts
        hold_starts();
        core_dead = 1;
        wait_for("ready low at the timeout", 400, READY, 1'b0);
        hold_starts();
        core_dead = 0;
        wait_for("ready after a later wake", 400, READY, 1'b1);

        // reset during a hold
        hold_starts();
        clocks(10);
        #5000 rst_n = 0;
        #1 if (hdr_off !== 1'b0 || smp_open !== 1'b0 || ready !== 1'b0)
            fail("reset did not clear the outputs at once");
        else
            cover_reset_hold++;
        clocks(3);
        rst_n = 1;
        wait_for("ready after reset", 100, READY, 1'b1);
        hold_starts();
        hold_ends();
        clocks(50);

        report();
        $finish;
    end

    task automatic covered(input string what, input int count);
        $display("covered %-34s %0d", what, count);
        if (count == 0)
            fail($sformatf("not covered: %s", what));
    endtask

    task automatic report();
        covered("start-up from reset", cover_start);
        covered("sleep entry", cover_entry);
        covered("hold code 0", cover_hold[0]);
        covered("hold code 1", cover_hold[1]);
        covered("hold code 2", cover_hold[2]);
        covered("hold code 3", cover_hold[3]);
        covered("hold code raised during a hold", cover_change_up);
        covered("hold code lowered during a hold", cover_change_down);
        covered("hold code lowered past its count", cover_change_late);
        covered("sleep released during a hold", cover_release);
        covered("running fell while settling", cover_drop_settle);
        covered("running fell during a sample", cover_drop_sample);
        covered("ready fell at the timeout", cover_timeout);
        covered("ready rose after a later wake", cover_recovery);
        covered("reset during a hold", cover_reset_hold);
        $display("failures = %0d", failures);
    endtask

endmodule
