// Self-checking testbench of the sequencer inside the real-number model.
`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 195.3125;
    localparam real EN_DELAY = 70.0;    // en moves this long after a rising edge
    localparam int READY_CLOCKS = 92;   // rising edges from en to ready
    localparam int RELEASE_CLOCKS = 61; // rising edges from en to the integrator release
    localparam int HOLD_COUNT = 12;     // edges after which a missing bias_ok stops the count
    localparam int LATE_RELEASE = 47;   // edges from bias_good to the release on a late start
    localparam int LATE_READY = 78;     // edges from bias_good to ready on a late start
    localparam int READY_LIMIT = 400;
    localparam int DROP_CLOCKS = 12;    // bias_ok held low while converting
    localparam int DROP_GRACE = 2;      // edges that ready and rst_int may take to follow the loss

    logic clk = 1'b0;
    logic en;
    real vin = 0.25;
    wire dout, ready;

    baudwake_model dut (.clk(clk), .en(en), .vin(vin), .dout(dout), .ready(ready));

    // The model's bias start-up time comes from a plusarg of the bench's own, so that one
    // compiled bench runs every bias case without a parameter file.
    real t_bias_ok;

    initial if ($value$plusargs("t_bias_ok=%f", t_bias_ok)) dut.analog.t_bias_ok = t_bias_ok;

    // +start=en_high ties en high from time zero; +start=late_loss drops bias_ok in the clock after
    // the first bias_good. Either way the sequencer must take the late start.
    string start = "en_low";

    initial void'($value$plusargs("start=%s", start));

    initial begin
        #20.5;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // FAILURES
    integer failures = 0;

    task automatic fail(input string text);
        failures = failures + 1;
        $display("seq_tb: %t: %s", $realtime, text);
    endtask

    // CLOCKS SINCE EN
    integer edges = 0;
    integer bias_edges = -1;            // edges from en to bias_ok, -1 until it rises

    always @(posedge en) begin
        edges = 0;
        bias_edges = -1;
    end

    always @(posedge dut.bias_ok) if (en && bias_edges < 0) bias_edges = edges;

    // BIAS_OK LOSS
    // The loss is forced on the sequencer's bias_ok input. The sequencer must drop ready and raise
    // rst_int, and run a whole wake-up again from the return of bias_ok.
    logic bias_lost = 1'b0;
    integer lost_edges = -1;            // edges since bias_ok fell, -1 when not lost
    integer return_edges = -1;          // edges since bias_ok returned, -1 until it does

    // Each clock that bias_ok comes after HOLD_COUNT delays the release and ready by one clock.
    function automatic integer late_clocks();
        return bias_edges > HOLD_COUNT ? bias_edges - HOLD_COUNT : 0;
    endfunction

    // LATE START
    // Tracked from the start of a late-start case until ready has been high for a while.
    logic late_start = 1'b0;
    integer good_edges = -1;            // edges since bias_good rose, -1 until it does

    always @(posedge dut.sequencer.bias_good) if (late_start && !bias_lost && good_edges < 0) good_edges = 0;

    // LEVELS AFTER EACH RISING EDGE
    logic cmp_seen = 1'b0;

    always @(posedge dut.clk_cmp) begin
        cmp_seen = 1'b1;
        if (dut.rst_int !== 1'b0) fail("comparator clock rose while rst_int is high");
    end

    always @(posedge clk) begin
        logic want_reset, want_ready;
        edges = edges + 1;
        if (lost_edges >= 0) lost_edges = lost_edges + 1;
        if (return_edges >= 0) return_edges = return_edges + 1;
        if (good_edges >= 0) good_edges = good_edges + 1;
        #(PERIOD / 4);

        if (en !== 1'b1) begin
            if (ready !== 1'b0) fail($sformatf("ready is %b in power-down", ready));
            if (dut.rst_int !== 1'b1) fail($sformatf("rst_int is %b in power-down", dut.rst_int));
            if (dut.pd !== 1'b1 || dut.pdb !== 1'b0)
                fail($sformatf("pd and pdb are %b and %b in power-down", dut.pd, dut.pdb));
        end else if (bias_lost) begin
            if (lost_edges >= DROP_GRACE && dut.rst_int !== 1'b1)
                fail($sformatf("rst_int is %b %0d clocks after bias_ok was lost", dut.rst_int, lost_edges));
            if (lost_edges >= DROP_GRACE && ready !== 1'b0)
                fail($sformatf("ready is %b %0d clocks after bias_ok was lost", ready, lost_edges));
        end else if (late_start) begin
            want_reset = good_edges < 0 || good_edges < LATE_RELEASE;
            want_ready = good_edges >= LATE_READY;
            if (dut.rst_int !== want_reset)
                fail($sformatf("rst_int is %b at clock %0d after bias_good on a late start", dut.rst_int, good_edges));
            if (ready !== want_ready)
                fail($sformatf("ready is %b at clock %0d after bias_good on a late start", ready, good_edges));
            if (good_edges > LATE_RELEASE && !cmp_seen)
                fail($sformatf("no comparator clock at clock %0d after bias_good on a late start", good_edges));
        end else if (return_edges >= 0) begin
            want_reset = return_edges < RELEASE_CLOCKS;
            want_ready = return_edges >= READY_CLOCKS;
            if (dut.rst_int !== want_reset)
                fail($sformatf("rst_int is %b at clock %0d after bias_ok returned", dut.rst_int, return_edges));
            if (ready !== want_ready)
                fail($sformatf("ready is %b at clock %0d after bias_ok returned", ready, return_edges));
            if (return_edges > RELEASE_CLOCKS && !cmp_seen)
                fail($sformatf("no comparator clock at clock %0d after bias_ok returned", return_edges));
        end else begin
            want_reset = bias_edges < 0 || edges < RELEASE_CLOCKS + late_clocks();
            want_ready = bias_edges >= 0 && edges >= READY_CLOCKS + late_clocks();
            if (dut.rst_int !== want_reset)
                fail($sformatf("rst_int is %b at clock %0d after en, bias_ok at clock %0d",
                               dut.rst_int, edges, bias_edges));
            if (ready !== want_ready)
                fail($sformatf("ready is %b at clock %0d after en, bias_ok at clock %0d",
                               ready, edges, bias_edges));
            if (dut.pd !== 1'b0 || dut.pdb !== 1'b1)
                fail($sformatf("pd and pdb are %b and %b with en high", dut.pd, dut.pdb));
            if (bias_edges >= 0 && edges > RELEASE_CLOCKS + late_clocks() && !cmp_seen)
                fail($sformatf("no comparator clock at clock %0d after en", edges));
        end
        cmp_seen = 1'b0;
    end

    // BITSTREAM
    // dout must carry the comparator's q as it stood at the falling edge.
    always @(negedge clk) begin
        logic bit_then;
        if (en === 1'b1 && dut.rst_int === 1'b0) begin
            bit_then = dut.q;
            #(PERIOD / 4);
            if (en === 1'b1 && dout !== bit_then)
                fail($sformatf("dout is %b after q was %b at the falling edge", dout, bit_then));
        end
    end

    integer ones = 0;
    integer bits = 0;

    always @(posedge clk) if (ready === 1'b1) begin
        ones = ones + (dout === 1'b1);
        bits = bits + 1;
    end

    // SEQUENCE
    task automatic move_en(input logic level);
        @(posedge clk);
        #(EN_DELAY);
        en = level;
    endtask

    // bias_ok forced low for DROP_CLOCKS clocks from now, and released
    task automatic hold_bias_ok_low();
        force dut.sequencer.bias_ok = 1'b0;
        bias_lost = 1'b1;
        lost_edges = 0;
        repeat (DROP_CLOCKS) @(posedge clk);
        #(EN_DELAY);
        release dut.sequencer.bias_ok;
        if (dut.sequencer.bias_ok !== 1'b1) fail("bias_ok did not return after its release");
        bias_lost = 1'b0;
        lost_edges = -1;
    endtask

    task automatic drop_bias_ok();
        @(posedge clk);
        #(EN_DELAY);
        hold_bias_ok_low();
        return_edges = 0;
        repeat (READY_CLOCKS + 20) @(posedge clk);
        return_edges = -1;
    endtask

    // bias_ok is lost before bias_seen can be set, so the sequencer sees a late start on its return.
    task automatic drop_first_bias_good();
        late_start = 1'b1;
        @(posedge dut.sequencer.bias_good);
        #(EN_DELAY);
        hold_bias_ok_low();
        good_edges = -1;
    endtask

    task automatic end_late_start();
        while (good_edges < LATE_READY + 20 && edges < READY_LIMIT) @(posedge clk);
        if (good_edges < 0) fail("bias_good never rose on the late start");
        late_start = 1'b0;
        good_edges = -1;
    endtask

    task automatic wait_ready();
        while (ready !== 1'b1 && edges < READY_LIMIT) @(posedge clk);
        if (ready !== 1'b1) fail($sformatf("ready did not rise within %0d clocks", READY_LIMIT));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        if (start == "en_high") begin
            // en tied high: the flops start unknown and see no clear
            late_start = 1'b1;
            #1 en = 1'b1;
            end_late_start();
        end else begin
            // en starts unknown and falls after time zero, so that the flops see their clear
            #1 en = 1'b0;
            repeat (8) @(posedge clk);

            // wake-up
            move_en(1'b1);
            if (start == "late_loss") begin
                drop_first_bias_good();
                end_late_start();
            end else begin
                if (start != "en_low") fail($sformatf("unknown start %s", start));
                wait_ready();
            end
        end
        repeat (150) @(posedge clk);

        // bias_ok lost while converting, then back
        drop_bias_ok();
        repeat (20) @(posedge clk);

        // power-down
        move_en(1'b0);
        repeat (20) @(posedge clk);

        // en dropped in the middle of the count, then raised again
        move_en(1'b1);
        repeat (40) @(posedge clk);
        move_en(1'b0);
        repeat (10) @(posedge clk);
        move_en(1'b1);
        wait_ready();
        repeat (50) @(posedge clk);

        // A stuck bitstream would pass the dout check, so the bits must move.
        if (ones == 0 || ones == bits)
            fail($sformatf("dout stuck: %0d ones in %0d bits after ready", ones, bits));
        $display("bias_ok_clocks = %0d", bias_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
