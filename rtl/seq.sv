// Wake-up sequencer: enable synchronizer, reset release, ready and the comparator clock.
module seq #(
    parameter int N0 = 12,  // count at which a wake-up without bias_good waits
    parameter int N1 = 58,  // last count with the integrators shorted
    parameter int N2 = 90   // count at which ready rises
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    input  logic q,
    output logic pd,
    output logic pdb,
    output logic rst_int,
    output logic clk_cmp,
    output logic dout,
    output logic ready
);

    if (!(0 < N0 && N0 < N1 && N1 < N2 && N2 < 128)) begin : g_bad_counts
        $error("seq needs 0 < N0 < N1 < N2 < 128");
    end

    // POWER-DOWN LINES
    sky130_fd_sc_hd__inv_4 pd_driver (.A(en), .Y(pd));
    sky130_fd_sc_hd__buf_4 pdb_driver (.A(en), .X(pdb));

    // ENABLE SYNCHRONIZER
    // The synchronizer and the run gate are clocked through a clock gate enabled by en itself, so
    // that gate is the only cell clocked in power-down. Its latch is open while clk is low, so an en
    // that rises with clk high reaches the first flop at the next rising edge, as without the gate.
    logic sync_clk;
    logic en_meta, en_sync;

    sky130_fd_sc_hd__dlclkp_1 sync_gate (.CLK(clk), .GATE(en), .GCLK(sync_clk));

    always_ff @(posedge sync_clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // RUN CLOCK
    logic run_clk;

    sky130_fd_sc_hd__dlclkp_1 run_gate (.CLK(sync_clk), .GATE(en_sync), .GCLK(run_clk));

    // BIAS_OK SYNCHRONIZER
    logic hold_n;  // low while en or bias_ok is low
    logic bias_meta, bias_good;

    assign hold_n = en & bias_ok;

    always_ff @(posedge run_clk or negedge hold_n) begin
        if (!hold_n) begin
            bias_meta <= 1'b0;
            bias_good <= 1'b0;
        end else begin
            bias_meta <= 1'b1;
            bias_good <= bias_meta;
        end
    end

    // BIAS SEEN
    // Set once bias_good has been high since en rose, so that a later loss of bias_ok can be told
    // from the first start. This is the fifteenth flop.
    logic bias_seen;

    always_ff @(posedge run_clk or negedge en) begin
        if (!en)
            bias_seen <= 1'b0;
        else if (bias_good)
            bias_seen <= 1'b1;
    end

    // WAKE-UP COUNTER
    logic [6:0] count;

    // Until bias_good the count runs up to N0 and waits there, so the integrators are released no
    // sooner than N1 - N0 clocks after bias_good on every path: a late bias, a supply ramp with en
    // tied high, or a bias_ok lost before bias_seen was set. A count above N0, which only a supply
    // ramp can leave, is set to N0 at once, and so is an unknown one in simulation, because the
    // wait is the branch that the comparison does not select. After a loss of bias_ok that the
    // sequencer has seen, the count is held at zero, so the wake-up starts again when bias_ok returns.
    always_ff @(posedge run_clk or negedge en) begin
        if (!en)
            count <= '0;
        else if (bias_good) begin
            if (count != 7'(N2))
                count <= count + 7'd1;
        end else if (bias_seen)
            count <= '0;
        else if (count < 7'(N0))
            count <= count + 7'd1;
        else
            count <= 7'(N0);
    end

    // INTEGRATOR RESET AND READY
    // Both leave their asynchronous state while their D input equals that state,
    // so the release of bias_ok against run_clk cannot upset them.
    always_ff @(posedge run_clk or negedge hold_n) begin
        if (!hold_n)
            rst_int <= 1'b1;
        else
            rst_int <= !bias_good || count < 7'(N1);
    end

    always_ff @(posedge run_clk or negedge hold_n) begin
        if (!hold_n)
            ready <= 1'b0;
        else
            ready <= bias_good && count >= 7'(N2 - 1);
    end

    // COMPARATOR CLOCK
    logic run_cmp;

    assign run_cmp = !rst_int;

    sky130_fd_sc_hd__dlclkp_2 cmp_gate (.CLK(run_clk), .GATE(run_cmp), .GCLK(clk_cmp));

    // BITSTREAM
    always_ff @(negedge run_clk or negedge en) begin
        if (!en)
            dout <= 1'b0;
        else
            dout <= q;
    end

endmodule
