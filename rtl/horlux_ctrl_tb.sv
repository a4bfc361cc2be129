`timescale 1ns/1ps

module horlux_ctrl_tb;

    localparam int SETTLE_CLOCKS = 256;
    localparam int STEP_CLOCKS = 32;
    localparam int SEQUENCE_CLOCKS = SETTLE_CLOCKS + 16 * STEP_CLOCKS;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic rst_n = 1'bx;
    logic range_lo = 1'bx;
    logic test_en = 1'bx;
    wire  range_q, inj_on, unit1, unit2, test_mark;

    int failures = 0;
    int unknown_outputs = 0;
    logic checking = 1'b0;

    horlux_ctrl dut (
        .clk(clk), .rst_n(rst_n), .range_lo(range_lo), .test_en(test_en),
        .range_q(range_q), .inj_on(inj_on), .unit1(unit1), .unit2(unit2),
        .test_mark(test_mark)
    );

    // 100 MHz clock, rising edges at 5 ns + k * 10 ns
    always #5 if (clock_running) clk = ~clk;

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    // reference model, written from the step table rather than the counter
    logic model_sync_a, model_sync_b, model_sync_c, model_range_a, model_range_b;
    logic model_running, model_power_down, model_aborted, model_range;
    int   model_elapsed;

    // any low level of test_en or rst_n aborts, whether or not a clock edge sees it
    always @(test_en or rst_n) begin
        if (test_en !== 1'b1 || rst_n !== 1'b1) model_aborted = 1'b1;
    end

    always @(posedge clk or negedge rst_n) begin
        logic was_running, was_aborted;
        if (rst_n !== 1'b1) begin
            model_sync_a = 1'b1;
            model_sync_b = 1'b1;
            model_sync_c = 1'b1;
            model_range_a = 1'b0;
            model_range_b = 1'b0;
            model_running = 1'b0;
            model_power_down = 1'b0;
            model_elapsed = 0;
            model_range = 1'b0;
        end else begin
            was_running = model_running;
            was_aborted = model_aborted;
            if (model_running) begin
                // the units fall at the end and the injector one clock later, at once after an abort
                if (model_aborted || model_elapsed == SEQUENCE_CLOCKS - 1) begin
                    model_running = 1'b0;
                    model_power_down = !model_aborted;
                end else begin
                    model_elapsed++;
                end
            end else begin
                if (!model_power_down) model_range = model_range_b;
                model_power_down = 1'b0;
                if (model_sync_b && !model_sync_c && !model_aborted) begin
                    model_running = 1'b1;
                    model_elapsed = 0;
                end
            end
            model_aborted = (was_aborted && was_running) || test_en !== 1'b1;
            model_sync_c = model_sync_b;
            model_sync_b = model_sync_a;
            model_sync_a = test_en;
            model_range_b = model_range_a;
            model_range_a = range_lo;
        end
    end

    function automatic int model_step_kind();
        if (!model_running || model_elapsed < SETTLE_CLOCKS)
            return 0;
        return ((model_elapsed - SETTLE_CLOCKS) / STEP_CLOCKS) % 4;
    endfunction

    // compare with the model and check invariants at every falling edge
    int cycle = 0;
    int inj_clocks, mark_pulses, unit2_pulses, bad_mark_widths, range_changes;
    int first_mark_offset, inj_rise_cycle, mark_rise_cycle;
    logic last_mark, last_unit2, last_inj, last_range;

    task automatic clear_monitor();
        inj_clocks = 0;
        mark_pulses = 0;
        unit2_pulses = 0;
        bad_mark_widths = 0;
        range_changes = 0;
        first_mark_offset = -1;
    endtask

    always @(negedge clk) begin
        int kind;
        cycle++;
        if (checking) begin
            kind = model_step_kind();
            check(inj_on === (model_running || model_power_down), "inj_on differs from the model");
            check(unit1 === ((kind == 1 || kind == 3) && test_en && !model_aborted), "unit1 differs from the model");
            check(unit2 === (kind == 3 && test_en && !model_aborted), "unit2 differs from the model");
            check(test_mark === unit1, "test_mark differs from unit1");
            check(range_q === model_range, "range_q differs from the model");
            check(!(unit1 || unit2) || inj_on, "unit on with the injector off");

            if (inj_on) inj_clocks++;
            if (inj_on && !last_inj) inj_rise_cycle = cycle;
            if (test_mark && !last_mark) begin
                mark_pulses++;
                mark_rise_cycle = cycle;
                if (first_mark_offset < 0) first_mark_offset = cycle - inj_rise_cycle;
            end
            if (!test_mark && last_mark && cycle - mark_rise_cycle != STEP_CLOCKS)
                bad_mark_widths++;
            if (unit2 && !last_unit2) unit2_pulses++;
            if (inj_on && last_inj && range_q !== last_range) range_changes++;
        end
        last_inj = inj_on;
        last_mark = test_mark;
        last_unit2 = unit2;
        last_range = range_q;
    end

    // unknown outputs once reset has been applied
    logic reset_seen = 1'b0;

    always @(rst_n) begin
        if (rst_n === 1'b0) reset_seen = 1'b1;
    end

    always #1 begin
        if (reset_seen && (^{range_q, inj_on, unit1, unit2, test_mark}) === 1'bx)
            unknown_outputs++;
    end

    // stimulus helpers, inputs change 2 ns after a rising edge
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    task automatic apply_reset();
        rst_n = 1'b0;
        #1;
        check({range_q, inj_on, unit1, unit2, test_mark} === 5'b0, "outputs not cleared by reset");
        clocks(3);
        rst_n = 1'b1;
        clocks(3);
    endtask

    task automatic expect_idle(input string where);
        check({inj_on, unit1, unit2, test_mark} === 4'b0, {"not idle ", where});
    endtask

    task automatic normal_sequence(input logic range);
        clear_monitor();
        range_lo = range;
        test_en = 1'b0;
        clocks(5);
        test_en = 1'b1;
        clocks(SEQUENCE_CLOCKS + 10);
        check(inj_clocks == SEQUENCE_CLOCKS + 1, $sformatf("inj_on high for %0d clocks", inj_clocks));
        check(mark_pulses == 8, $sformatf("%0d test_mark pulses", mark_pulses));
        check(unit2_pulses == 4, $sformatf("%0d level-2 steps", unit2_pulses));
        check(bad_mark_widths == 0, "test_mark pulse not 32 clocks wide");
        check(first_mark_offset == SETTLE_CLOCKS + STEP_CLOCKS,
              $sformatf("first level 1 after %0d clocks", first_mark_offset));
        check(range_changes == 0, "range_q moved during the sequence");
        check(range_q === range, "range_q not latched");
        expect_idle("after the end");

        // held high after the end
        clocks(400);
        expect_idle("with test_en held high");
        test_en = 1'b0;
        clocks(5);
    endtask

    // phase offsets in clocks from the rise of test_en
    int phase_offset[6] = '{100, 256 + 10, 288 + 10, 320 + 10, 352 + 10, 736 + 10};
    string phase_name[6] = '{"settle", "first off", "level 1", "second off", "level 2", "last level 2"};

    // RANGE_LO is toggled a few clocks before the abort, so range_q must hold until the injector is off.
    task automatic drop_in_phase(input int phase, input logic glitch);
        logic latched;
        string where;
        where = {glitch ? "glitch in " : "drop in ", phase_name[phase]};
        latched = range_lo;
        test_en = 1'b1;
        clocks(phase_offset[phase] - 4);
        range_lo = ~range_lo;
        clocks(4);
        test_en = 1'b0;
        #1 check({unit1, unit2, test_mark} === 3'b0, {"units or mark on 1 ns after the ", where});
        check(range_q === latched, {"range_q moved before the end of the sequence, ", where});
        // a 2 ns glitch between clock edges, which no edge samples
        if (glitch) #1 test_en = 1'b1;
        clocks(1);
        expect_idle({"one clock after the ", where});
        check(range_q === latched, {"range_q moved with the injector, ", where});
        clocks(3);
        check(range_q === range_lo, {"range_q not following after the ", where});
        clocks(SEQUENCE_CLOCKS);
        expect_idle({"long after the ", where});
        test_en = 1'b0;
        range_lo = latched;
        clocks(5);
    endtask

    task automatic toggle_in_phase(input int phase);
        logic latched;
        latched = range_lo;
        test_en = 1'b1;
        clocks(phase_offset[phase]);
        range_lo = ~range_lo;
        clocks(5);
        check(range_q === latched, {"range_q followed range_lo in ", phase_name[phase]});
        range_lo = ~range_lo;
        clocks(1);
        range_lo = ~range_lo;
        clocks(SEQUENCE_CLOCKS);
        check(range_q === range_lo, {"range_q not following after ", phase_name[phase]});
        test_en = 1'b0;
        clocks(5);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #1 rst_n = 1'b0;
        #1 checking = 1'b1;
        clock_running = 1'b1;

        // reset with unknown tester inputs
        clocks(4);
        expect_idle("in reset");
        check(range_q === 1'b0, "range_q not high range in reset");
        range_lo = 1'b0;
        test_en = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(5);
        expect_idle("after reset");

        // range follows outside a test
        range_lo = 1'b1;
        clocks(3);
        check(range_q === 1'b1, "range_q not following range_lo");
        range_lo = 1'b0;
        clocks(3);
        check(range_q === 1'b0, "range_q not following range_lo");

        // normal sequences
        normal_sequence(1'b0);
        normal_sequence(1'b1);

        // test_en dropped, and a glitch, in each phase
        for (int phase = 0; phase < 6; phase++) drop_in_phase(phase, 1'b0);
        for (int phase = 0; phase < 6; phase++) drop_in_phase(phase, 1'b1);
        range_lo = 1'b1;
        clocks(3);
        for (int phase = 0; phase < 6; phase++) drop_in_phase(phase, 1'b1);
        range_lo = 1'b0;
        clocks(3);

        // A glitch across a clock edge is sampled, so its rising edge starts a new sequence.
        test_en = 1'b1;
        clocks(300);
        #6 test_en = 1'b0;
        #4 test_en = 1'b1;
        #1 check({unit1, unit2, test_mark} === 3'b0, "units or mark on after a sampled glitch");
        clocks(5);
        check(inj_on === 1'b1 && unit1 === 1'b0, "no new sequence after a sampled glitch");
        test_en = 1'b0;
        clocks(5);
        expect_idle("after the sequence restarted by a sampled glitch");

        // restart after an abort runs a full sequence
        normal_sequence(1'b0);

        // range_lo toggled in each phase, from both ranges
        range_lo = 1'b0;
        clocks(3);
        for (int phase = 0; phase < 6; phase++) toggle_in_phase(phase);
        range_lo = 1'b1;
        clocks(3);
        for (int phase = 0; phase < 6; phase++) toggle_in_phase(phase);
        range_lo = 1'b0;
        clocks(3);

        // clock stopped in level 1: outputs hold, the sequence resumes
        clear_monitor();
        test_en = 1'b1;
        clocks(300);
        clock_running = 1'b0;
        #2000;
        check({inj_on, unit1, test_mark} === 3'b111, "level 1 lost while the clock stopped");
        clock_running = 1'b1;
        clocks(SEQUENCE_CLOCKS);
        check(inj_clocks == SEQUENCE_CLOCKS + 1, $sformatf("inj_on high for %0d clocks around a stop", inj_clocks));
        check(mark_pulses == 8, $sformatf("%0d test_mark pulses around a stop", mark_pulses));
        test_en = 1'b0;
        clocks(5);

        // clock stopped: a drop of test_en clears the units at once and the injector at the first edge
        test_en = 1'b1;
        clocks(360);
        clock_running = 1'b0;
        #100 test_en = 1'b0;
        #100;
        check({unit1, unit2, test_mark} === 3'b0, "a drop of test_en did not clear the units with the clock stopped");
        check(inj_on === 1'b1, "the injector fell before a clock edge");
        clock_running = 1'b1;
        clocks(1);
        expect_idle("one clock after the clock restarted");
        clocks(5);

        // clock stopped: a reset clears at once
        test_en = 1'b1;
        clocks(360);
        check(unit2 === 1'b1, "not in level 2 before the reset with the clock stopped");
        clock_running = 1'b0;
        #100 rst_n = 1'b0;
        #1;
        check({range_q, inj_on, unit1, unit2, test_mark} === 5'b0, "reset with the clock stopped");
        #100 rst_n = 1'b1;
        clock_running = 1'b1;
        clocks(5);
        expect_idle("after a reset with the clock stopped");
        test_en = 1'b0;
        clocks(5);

        // reset mid-sequence with test_en held high
        range_lo = 1'b1;
        clocks(3);
        test_en = 1'b1;
        clocks(360);
        check(unit2 === 1'b1 && range_q === 1'b1, "not in low-range level 2");
        apply_reset();
        expect_idle("after a reset mid-sequence");
        clocks(SEQUENCE_CLOCKS);
        expect_idle("with test_en held high through reset");
        check(range_q === 1'b1, "range_q not following after reset");
        test_en = 1'b0;
        clocks(5);
        normal_sequence(1'b1);

        // reset in each phase
        for (int phase = 0; phase < 6; phase++) begin
            test_en = 1'b1;
            clocks(phase_offset[phase]);
            apply_reset();
            expect_idle({"after reset in ", phase_name[phase]});
            test_en = 1'b0;
            clocks(5);
        end

        // short test_en pulse of one clock
        test_en = 1'b1;
        clocks(1);
        test_en = 1'b0;
        clocks(10);
        expect_idle("after a one-clock test_en pulse");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
