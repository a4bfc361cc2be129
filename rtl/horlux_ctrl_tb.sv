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
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    // reference model, written from the step table rather than the counter
    logic model_sync_a, model_sync_b, model_sync_c, model_range_a, model_range_b;
    logic model_running, model_range;
    int   model_elapsed;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            model_sync_a = 1'b1;
            model_sync_b = 1'b1;
            model_sync_c = 1'b1;
            model_range_a = 1'b0;
            model_range_b = 1'b0;
            model_running = 1'b0;
            model_elapsed = 0;
            model_range = 1'b0;
        end else begin
            if (model_running) begin
                if (!model_sync_b || model_elapsed == SEQUENCE_CLOCKS - 1)
                    model_running = 1'b0;
                else
                    model_elapsed++;
            end else begin
                model_range = model_range_b;
                if (model_sync_b && !model_sync_c) begin
                    model_running = 1'b1;
                    model_elapsed = 0;
                end
            end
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
            check(inj_on === (model_running && test_en), "inj_on differs from the model");
            check(unit1 === ((kind == 1 || kind == 3) && test_en), "unit1 differs from the model");
            check(unit2 === (kind == 3 && test_en), "unit2 differs from the model");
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
        check(inj_clocks == SEQUENCE_CLOCKS, $sformatf("inj_on high for %0d clocks", inj_clocks));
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

    task automatic drop_in_phase(input int phase);
        test_en = 1'b1;
        clocks(phase_offset[phase]);
        test_en = 1'b0;
        #1 expect_idle({"1 ns after test_en fell in ", phase_name[phase]});
        clocks(20);
        expect_idle({"after abort in ", phase_name[phase]});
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

        // test_en dropped in each phase
        for (int phase = 0; phase < 6; phase++) drop_in_phase(phase);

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
        check(inj_clocks == SEQUENCE_CLOCKS, $sformatf("inj_on high for %0d clocks around a stop", inj_clocks));
        check(mark_pulses == 8, $sformatf("%0d test_mark pulses around a stop", mark_pulses));
        test_en = 1'b0;
        clocks(5);

        // clock stopped: a drop of test_en and a reset both clear at once
        test_en = 1'b1;
        clocks(360);
        clock_running = 1'b0;
        #100 test_en = 1'b0;
        #100;
        check({inj_on, unit1, unit2, test_mark} === 4'b0, "a drop of test_en did not clear with the clock stopped");
        rst_n = 1'b0;
        #1;
        check({range_q, inj_on, unit1, unit2, test_mark} === 5'b0, "reset with the clock stopped");
        #100 rst_n = 1'b1;
        clock_running = 1'b1;
        clocks(5);
        expect_idle("after a reset with the clock stopped");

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
