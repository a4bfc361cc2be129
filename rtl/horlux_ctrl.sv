`timescale 1ns/1ps

module horlux_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_lo,
    input  logic test_en,
    output logic range_q,
    output logic inj_on,
    output logic unit1,
    output logic unit2,
    output logic test_mark
);

    // 256 clocks of settling, then four rounds of off, level 1, off, level 2
    localparam int unsigned SETTLE_CLOCKS = 256;
    localparam int unsigned STEP_CLOCKS = 32;
    localparam int unsigned ROUNDS = 4;
    localparam int unsigned LAST_COUNT = SETTLE_CLOCKS + ROUNDS * 4 * STEP_CLOCKS - 1;

    logic [1:0] test_en_sync;
    logic [1:0] range_sync;
    logic       test_en_last;
    logic       abort_set_n;
    logic       aborted;
    logic       running;
    logic [9:0] count;
    logic [9:0] count_next;
    logic       start;
    logic       level1_next;
    logic       level2_next;
    logic       inj_on_q;
    logic       unit1_q;
    logic       unit2_q;
    logic       test_mark_q;

    // The test_en synchroniser resets high, so that a test starts only on a
    // rising edge seen after reset and never because test_en was held high
    // through it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en_sync <= 2'b11;
            test_en_last <= 1'b1;
            range_sync   <= 2'b00;
        end else begin
            test_en_sync <= {test_en_sync[0], test_en};
            test_en_last <= test_en_sync[1];
            range_sync   <= {range_sync[0], range_lo};
        end
    end

    assign start = test_en_sync[1] && !test_en_last;

    // The abort flag is set asynchronously by any low level of test_en, so a
    // glitch that no clock edge samples still ends the sequence. It holds
    // while the sequence runs and clears once the controller is idle.
    assign abort_set_n = test_en && rst_n;

    always_ff @(posedge clk or negedge abort_set_n) begin
        if (!abort_set_n)
            aborted <= 1'b1;
        else
            aborted <= aborted && running;
    end

    // step decode
    assign count_next  = count + 10'd1;
    assign level1_next = (count_next >= SETTLE_CLOCKS) && count_next[5];
    assign level2_next = level1_next && count_next[6];

    // The units fall at the end of the sequence and the injector one clock
    // later, so no unit is ever steered into IN from a source that is
    // powering down. After an abort the units are already off, so the
    // injector falls at the first edge. An abort that lands within a flop's
    // setup time of that edge can take one clock more.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            count       <= '0;
            range_q     <= 1'b0;
            inj_on_q    <= 1'b0;
            unit1_q     <= 1'b0;
            unit2_q     <= 1'b0;
            test_mark_q <= 1'b0;
        end else if (running) begin
            if (aborted || count == LAST_COUNT) begin
                running     <= 1'b0;
                inj_on_q    <= !aborted;
                unit1_q     <= 1'b0;
                unit2_q     <= 1'b0;
                test_mark_q <= 1'b0;
            end else begin
                count       <= count_next;
                unit1_q     <= level1_next;
                unit2_q     <= level2_next;
                test_mark_q <= level1_next;
            end
        end else begin
            inj_on_q <= 1'b0;
            // range latched until the injector is off
            if (!inj_on_q)
                range_q <= range_sync[1];
            if (start && !aborted) begin
                running  <= 1'b1;
                count    <= '0;
                inj_on_q <= 1'b1;
            end
        end
    end

    // A falling test_en clears the units and the mark at once, without waiting for the abort flag.
    assign inj_on    = inj_on_q;
    assign unit1     = unit1_q && test_en && !aborted;
    assign unit2     = unit2_q && test_en && !aborted;
    assign test_mark = test_mark_q && test_en && !aborted;

endmodule
