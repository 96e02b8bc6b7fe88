// Self-checking Icarus testbench of fd_ctrl, against a model that counts falling CLK edges
`timescale 1ns / 1ps

module fd_ctrl_tb;

    // DIVEN rises on the second falling edge after EN and CLKEN on the 511th after DIVEN;
    // fd_clkbuf samples CLKEN on the 512th, so the tap settles for 512 cycles
    localparam int  SYNC_EDGES    = 2;
    localparam int  SETTLE_EDGES  = 511;
    localparam int  CLKEN_EDGE    = SYNC_EDGES + SETTLE_EDGES;
    localparam real TIME_LIMIT    = 100_000.0;
    localparam int  FAILURE_LIMIT = 500;

    logic        CLK = 1'b0;
    logic        EN;
    logic        PORB;
    logic [3:0]  THR;
    wire         DIVEN;
    wire         CLKEN;
    wire  [15:0] SEL;
    wire  [3:0]  CB;

    fd_ctrl dut (.*);

    // results
    int    checks   = 0;
    int    failures = 0;
    bit    finished = 1'b0;
    string phase    = "start";

    task automatic finish_bench();
        if (!finished) begin
            finished = 1'b1;
            $display("checks %0d failures %0d", checks, failures);
            $finish(0);
        end
    endtask

    // The bench stops at the failure limit so that a broken design cannot fill the disk. The
    // line that says so is a failure of its own, to keep the count equal to the FAIL lines.
    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s (at %0.3f ns)", phase, message, $realtime);
        if (failures == FAILURE_LIMIT) begin
            failures++;
            $display("FAIL %s: %0d failures, the bench stops here", phase, FAILURE_LIMIT);
            finish_bench();
        end
    endtask

    task automatic check(input string name, input logic [31:0] seen, input logic [31:0] expected,
                         input string where);
        checks++;
        if (seen !== expected)
            fail($sformatf("%s, %s is %0h, expected %0h", where, name, seen, expected));
    endtask

    task automatic check_that(input bit condition, input string message);
        checks++;
        if (!condition)
            fail(message);
    endtask

    // clock, 2 ns period
    // The time of each falling edge is noted before CLK falls, so that a monitor woken by the
    // edge already sees it.
    realtime clock_fall_time  = -1.0;
    realtime enable_fall_time = -1.0;

    always begin
        #1.0 CLK = 1'b1;
        #1.0;
        clock_fall_time = $realtime;
        CLK = 1'b0;
    end

    initial begin
        #(TIME_LIMIT);
        fail($sformatf("time-out, the bench has not ended after %0.0f ns", TIME_LIMIT));
        finish_bench();
    end

    // reference model
    // The logic runs while EN and PORB are both high. falls counts the falling CLK edges since
    // the later of the two rose, and the expected outputs follow from it.
    int falls = 0;

    function automatic bit enabled();
        return EN === 1'b1 && PORB === 1'b1;
    endfunction

    always @(negedge CLK)
        if (enabled())
            falls++;

    task automatic set_inputs(input logic enable_level, input logic power_level);
        bit was_enabled;

        was_enabled = enabled();
        if ((enable_level !== 1'b1 && EN !== enable_level) || (power_level !== 1'b1 && PORB !== power_level))
            enable_fall_time = $realtime;
        EN   = enable_level;
        PORB = power_level;
        if (enabled() && !was_enabled)
            falls = 0;
    endtask

    task automatic set_enable(input logic level);
        set_inputs(level, PORB);
    endtask

    task automatic set_power(input logic level);
        set_inputs(EN, level);
    endtask

    function automatic logic expected_diven();
        return enabled() && falls >= SYNC_EDGES;
    endfunction

    function automatic logic expected_clken();
        return enabled() && falls >= CLKEN_EDGE;
    endfunction

    task automatic check_outputs(input string where);
        logic        diven;
        logic [15:0] sel;
        logic [3:0]  cb;
        logic [21:0] seen;

        diven = expected_diven();
        sel   = diven ? 16'd1 << THR : 16'd0;
        cb    = diven ? THR : 4'd0;

        // Icarus 12 and 13 return 1 from $isunknown of any concatenation, known or not, so the
        // outputs are gathered in a variable first
        seen = {DIVEN, CLKEN, SEL, CB};
        checks++;
        if ($isunknown(seen))
            fail($sformatf("%s, unknown output: DIVEN %b CLKEN %b SEL %b CB %b",
                           where, DIVEN, CLKEN, SEL, CB));
        check("DIVEN", DIVEN, diven, where);
        check("CLKEN", CLKEN, expected_clken(), where);
        check("SEL", SEL, sel, where);
        check("CB", CB, cb, where);
    endtask

    // outputs 0.1 ns after every CLK edge
    // loading stands for the instant at which the supply comes up and the flops take a state
    // of their own, so nothing is checked then
    bit sampling = 1'b0;
    bit loading  = 1'b0;

    always @(CLK)
        if (sampling && !loading) begin
            string edge_name;

            if (CLK)
                edge_name = "rising";
            else
                edge_name = "falling";
            #0.1;
            check_outputs($sformatf("%s CLK edge, %0d falling edges after the enable", edge_name, falls));
        end

    // edges of DIVEN and CLKEN
    // Each must rise at the instant of a falling CLK edge and fall at the instant EN or PORB falls.
    always @(DIVEN)
        if (loading)
            ;
        else if (DIVEN === 1'b1)
            check_that($realtime == clock_fall_time && CLK === 1'b0,
                       "DIVEN rose away from a falling CLK edge");
        else if (DIVEN === 1'b0)
            check_that($realtime == enable_fall_time, "DIVEN fell while EN and PORB stayed high");
        else
            fail($sformatf("DIVEN went to %b", DIVEN));

    always @(CLKEN)
        if (loading)
            ;
        else if (CLKEN === 1'b1) begin
            check_that($realtime == clock_fall_time && CLK === 1'b0,
                       "CLKEN rose away from a falling CLK edge");
            check_that(falls == CLKEN_EDGE,
                       $sformatf("CLKEN rose on falling edge %0d after EN, expected %0d",
                                 falls, CLKEN_EDGE));
        end else if (CLKEN === 1'b0) begin
            check_that($realtime == enable_fall_time, "CLKEN fell while EN and PORB stayed high");
        end else begin
            fail($sformatf("CLKEN went to %b", CLKEN));
        end

    // activity of the logic clock and of every register
    localparam int WATCHED = 7;

    int changes [WATCHED];
    int logic_clock_falls = 0;

    function automatic string watched_name(input int index);
        case (index)
            0:       return "logic_clock";
            1:       return "enable_meta";
            2:       return "DIVEN";
            3:       return "settle_lfsr";
            4:       return "settle_match";
            5:       return "settle_done";
            default: return "CLKEN";
        endcase
    endfunction

    initial
        foreach (changes[index])
            changes[index] = 0;

    always @(dut.logic_clock)  changes[0]++;
    always @(dut.enable_meta)  changes[1]++;
    always @(dut.DIVEN)        changes[2]++;
    always @(dut.settle_lfsr)  changes[3]++;
    always @(dut.settle_match) changes[4]++;
    always @(dut.settle_done)  changes[5]++;
    always @(dut.CLKEN)        changes[6]++;

    always @(negedge dut.logic_clock)
        logic_clock_falls++;

    // no change on any watched signal since the mark
    int marks [WATCHED];

    task automatic mark_changes();
        foreach (changes[index])
            marks[index] = changes[index];
    endtask

    task automatic check_unchanged(input string during);
        foreach (changes[index])
            check_that(changes[index] == marks[index],
                       $sformatf("%s changed %0d times %s", watched_name(index),
                                 changes[index] - marks[index], during));
    endtask

    task automatic check_quiet(input int cycles);
        mark_changes();
        repeat (cycles) @(negedge CLK);
        #0.5;
        check_unchanged($sformatf("in %0d quiet cycles", cycles));
    endtask

    // EN changes 0.4 ns into the high or the low half of a cycle, away from every edge
    task automatic align(input bit clock_high);
        if (clock_high)
            @(posedge CLK);
        else
            @(negedge CLK);
        #0.4;
    endtask

    task automatic disable_now(input string where);
        set_enable(1'b0);
        #0.001;
        check_outputs($sformatf("%s, 1 ps after EN fell", where));
    endtask

    task automatic enable_now();
        set_enable(1'b1);
        #0.1;
        check_outputs("0.1 ns after EN rose");
    endtask

    // enable, or PORB rising with EN high, then the whole count; the model's checks run at
    // every edge
    task automatic count_through(input bit by_power = 1'b0);
        int clock_falls_before;

        clock_falls_before = logic_clock_falls;
        if (by_power) begin
            set_power(1'b1);
            #0.1;
            check_outputs("0.1 ns after PORB rose");
        end else begin
            enable_now();
        end
        wait (falls == CLKEN_EDGE + 1);
        #0.5;
        check_that(logic_clock_falls - clock_falls_before == CLKEN_EDGE,
                   $sformatf("the logic clock fell %0d times up to CLKEN, expected %0d",
                             logic_clock_falls - clock_falls_before, CLKEN_EDGE));
    endtask

    task automatic wake_up(input bit clock_high);
        align(clock_high);
        count_through();
    endtask

    task automatic check_registers_clear(input string where);
        logic [16:0] registers;

        registers = {dut.enable_meta, dut.DIVEN, dut.settle_lfsr, dut.settle_match,
                     dut.settle_done, dut.CLKEN};
        check("registers", registers, 17'd0, where);
    endtask

    // EN low after the given number of falling edges, in the given half of the cycle, for a few
    // cycles or for less than half a cycle, then a whole count. A drop after no edge comes 0.1 ns
    // after EN rose.
    task automatic drop_during_count(input int drop_edge, input bit brief, input bit clock_high);
        phase = $sformatf("dropped after %0d falling edges", drop_edge);
        align(!clock_high);
        enable_now();
        wait (falls == drop_edge);
        if (drop_edge == 0)
            #0.1;
        else if (clock_high)
            #1.4;
        else
            #0.4;
        disable_now("in the count");
        check_registers_clear("after EN fell");

        if (brief) begin
            #0.25;
        end else begin
            check_quiet(5);
            align(!clock_high);
        end
        phase = $sformatf("wake-up after the drop after %0d falling edges", drop_edge);
        count_through();

        phase = $sformatf("running after the drop after %0d falling edges", drop_edge);
        check_quiet(10);
        align(1'b1);
        disable_now("running");
    endtask

    // Power-up with EN high: EN follows the supply, and the flops come up in a state of their
    // own while PORB is low. The state is loaded while CLK is low, so that the load makes no edge
    // of the logic clock, and just before PORB falls. The whole count must follow once PORB rises.
    localparam int POWER_UP_CYCLES = 20;

    task automatic power_up(input string name, input logic [16:0] state);
        phase = $sformatf("power-up with %s", name);
        align(1'b0);
        loading = 1'b1;
        set_inputs(1'b1, 1'b1);
        dut.enable_meta  = state[16];
        dut.DIVEN        = state[15];
        dut.settle_lfsr  = state[14:5];
        dut.settle_match = state[4:2];
        dut.settle_done  = state[1];
        dut.CLKEN        = state[0];
        #0.01;
        set_power(1'b0);
        #0.01;
        loading = 1'b0;

        repeat (POWER_UP_CYCLES) @(negedge CLK);
        #0.5;
        check_registers_clear("while PORB was low");
        align(1'b0);
        phase = $sformatf("count after a power-up with %s", name);
        count_through(1'b1);

        phase = $sformatf("running after a power-up with %s", name);
        check_quiet(10);
        align(1'b1);
        disable_now("running");
    endtask

    // tests
    initial begin
        // reset, from time 0 with EN low and the clock running
        $display("test reset");
        phase = "reset";
        THR = 4'd9;
        set_inputs(1'b0, 1'b0);
        sampling = 1'b1;
        #0.001;
        check_outputs("time 0");
        repeat (4) @(negedge CLK);
        #0.5;
        check_registers_clear("4 cycles after time 0");
        check_quiet(20);
        align(1'b1);
        set_power(1'b1);
        check_quiet(5);

        // each code in turn, from disabled to the running state and back
        $display("test codes");
        for (int code = 0; code < 16; code++) begin
            phase = $sformatf("code %0d, disabled", code);
            THR = code;
            #0.1;
            check_outputs("0.1 ns after THR changed");
            check_quiet(3);

            phase = $sformatf("code %0d, wake-up", code);
            wake_up(code[0]);

            phase = $sformatf("code %0d, running", code);
            check_quiet(40);

            phase = $sformatf("code %0d, disable", code);
            align(!code[1]);
            disable_now("running");
            check_registers_clear("after EN fell");
            check_quiet(10);
        end

        // every code while running, THR stepped with the clock stopped
        $display("test codes while running");
        phase = "codes while running, wake-up";
        THR = 4'd0;
        wake_up(1'b0);
        phase = "codes while running";
        mark_changes();
        for (int code = 15; code >= 0; code--) begin
            align(code[0]);
            THR = code;
            #0.1;
            check_outputs($sformatf("0.1 ns after THR changed to %0d", code));
            repeat (2) @(negedge CLK);
        end
        #0.5;
        check_unchanged("while THR was stepped");
        disable_now("codes while running");

        // re-enable soon after a disable, the count must start again from zero
        $display("test re-enable");
        phase = "re-enable, first wake-up";
        THR = 4'd6;
        wake_up(1'b1);
        phase = "re-enable, disable";
        align(1'b1);
        disable_now("running");
        @(negedge CLK);
        phase = "re-enable, second wake-up";
        wake_up(1'b0);
        phase = "re-enable, running";
        check_quiet(10);
        align(1'b0);
        disable_now("running");

        // EN dropped during the count, at the synchronizer, in the middle and at the end
        $display("test enable dropped during the count");
        THR = 4'd11;
        drop_during_count(0, 1'b1, 1'b1);
        drop_during_count(1, 1'b0, 1'b1);
        drop_during_count(2, 1'b1, 1'b0);
        drop_during_count(300, 1'b0, 1'b1);
        drop_during_count(511, 1'b1, 1'b0);
        drop_during_count(513, 1'b0, 1'b1);
        drop_during_count(513, 1'b1, 1'b0);

        // power-up with EN high, from states that the flops can come up in
        // {enable_meta, DIVEN, settle_lfsr, settle_match, settle_done, CLKEN}
        $display("test power-up with the enable high");
        THR = 4'd10;
        power_up("every flop unknown", 17'bx);
        power_up("CLKEN high and DIVEN low", {1'b0, 1'b0, 10'b0, 3'b0, 1'b0, 1'b1});
        power_up("the LFSR locked at all ones", {1'b1, 1'b1, 10'h3ff, 3'b0, 1'b0, 1'b0});
        power_up("settle_done high", {1'b0, 1'b0, 10'b0, 3'b0, 1'b1, 1'b0});
        power_up("CLKEN high in a running state", {1'b1, 1'b1, 10'b0, 3'b0, 1'b1, 1'b1});

        finish_bench();
    end

endmodule
