// Reset test of the sequencer from unknown flops, with en low and with en tied high.
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 195.3125;
    localparam int OUTPUTS = 6;
    localparam int CASES = 2;

    logic clk = 1'b0;
    logic q = 1'b0;
    logic [CASES-1:0] en, bias_ok;
    wire [CASES-1:0] pd, pdb, rst_int, clk_cmp, dout, ready;

    // CASES
    // 0: en low from time zero, raised after a few clocks, bias_ok after it.
    // 1: en high from time zero, as on a supply ramp with en tied high, bias_ok late.
    for (genvar k = 0; k < CASES; k++) begin : g_case
        seq dut (
            .clk(clk), .en(en[k]), .bias_ok(bias_ok[k]), .q(q),
            .pd(pd[k]), .pdb(pdb[k]), .rst_int(rst_int[k]), .clk_cmp(clk_cmp[k]),
            .dout(dout[k]), .ready(ready[k])
        );
    end

    // en and bias_ok start unknown and settle after time zero, as behind a supply ramp
    initial begin
        #1;
        en = 2'b10;
        bias_ok = 2'b00;
    end

    // CLOCK AND COMPARATOR BIT
    initial begin
        #20.5;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    logic [6:0] pattern = 7'h5b;

    always @(posedge clk) begin
        pattern <= {pattern[5:0], pattern[6] ^ pattern[5]};
        q <= #10 pattern[0];
    end

    // UNKNOWN OUTPUTS
    // Case 0 is held cleared from time zero, so it is checked from the first clock. Case 1 is
    // checked once bias_ok has risen, when the hold on its synchronizer and counter is released.
    string names [OUTPUTS] = '{"pd", "pdb", "rst_int", "clk_cmp", "dout", "ready"};
    logic [OUTPUTS-1:0] seen [CASES];
    logic [CASES-1:0] checking = 2'b01;
    integer clocks = 0;
    integer unknown = 0;

    initial for (int k = 0; k < CASES; k++) seen[k] = '0;

    always @(posedge bias_ok[1]) checking[1] = 1'b1;

    always @(posedge clk) begin
        logic [OUTPUTS-1:0] values;
        clocks = clocks + 1;
        for (int k = 0; k < CASES; k++) begin
            values = {ready[k], dout[k], clk_cmp[k], rst_int[k], pdb[k], pd[k]};
            for (int i = 0; i < OUTPUTS; i++) begin
                if (checking[k] && (values[i] === 1'bx || values[i] === 1'bz) && !seen[k][i]) begin
                    seen[k][i] = 1'b1;
                    unknown = unknown + 1;
                    $display("seq_reset: case %0d: %s is %b at rising clock %0d", k, names[i],
                             values[i], clocks);
                end
            end
        end
    end

    // CONCRETE START STATES
    // The same supply ramp with en tied high, from each of the 128 counts that the counter can
    // power up in. The other flops start unknown. Each must hold rst_int for the N1 - N0 clocks
    // after bias_ok has passed its synchronizer that a rising en gives at the least, and give the
    // loop from the reset release to ready the N2 - N1 - 1 clocks that it has after a rising en.
    localparam int STARTS = 128;
    localparam int N0 = 12;
    localparam int N1 = 58;
    localparam int N2 = 90;

    logic sweep_en, sweep_ok;
    wire [STARTS-1:0] sweep_rst, sweep_ready;
    integer ok_clock = -1;
    integer release_clock [STARTS];
    integer ready_clock [STARTS];
    integer unsafe = 0;

    for (genvar k = 0; k < STARTS; k++) begin : g_start
        wire unused_pd, unused_pdb, unused_clk_cmp, unused_dout;
        seq dut (
            .clk(clk), .en(sweep_en), .bias_ok(sweep_ok), .q(q),
            .pd(unused_pd), .pdb(unused_pdb), .rst_int(sweep_rst[k]), .clk_cmp(unused_clk_cmp),
            .dout(unused_dout), .ready(sweep_ready[k])
        );
        initial begin
            #1;
            dut.count = 7'(k);
        end
    end

    initial begin
        #1;
        sweep_en = 1'b1;
        sweep_ok = 1'b0;
        for (int k = 0; k < STARTS; k++) begin
            release_clock[k] = -1;
            ready_clock[k] = -1;
        end
    end

    always @(posedge clk) begin
        if (sweep_ok === 1'b1 && ok_clock < 0) ok_clock = clocks;
        for (int k = 0; k < STARTS; k++) begin
            if (sweep_rst[k] === 1'b0 && release_clock[k] < 0) release_clock[k] = clocks;
            if (sweep_ready[k] === 1'b1 && ready_clock[k] < 0) ready_clock[k] = clocks;
        end
    end

    task automatic judge_starts();
        for (int k = 0; k < STARTS; k++) begin
            if (release_clock[k] < 0 || ready_clock[k] < 0 || release_clock[k] < ok_clock + 2 + N1 - N0
                    || ready_clock[k] - release_clock[k] < N2 - N1 - 1) begin
                unsafe = unsafe + 1;
                $display("seq_reset: start count %0d: bias_ok at clock %0d, reset released at %0d, ready at %0d",
                         k, ok_clock, release_clock[k], ready_clock[k]);
            end
        end
    endtask

    // STIMULUS
    initial begin
        #(6 * PERIOD + 50);
        en[0] = 1'b1;
        #(10 * PERIOD);
        bias_ok[0] = 1'b1;
        #(20 * PERIOD);
        bias_ok[1] = 1'b1;
        sweep_ok = 1'b1;
        #(120 * PERIOD);
        judge_starts();
        en = 2'b00;
        #(10 * PERIOD);
        $display("unsafe_starts = %0d", unsafe);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
