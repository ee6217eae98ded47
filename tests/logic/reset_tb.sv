`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 1.2;

    logic clk_div = 1'b0;
    logic rst_n = 1'b1;
    logic dout = 1'bx;
    logic arm, sign, bist_done, bist_pass, ring_mon;
    logic [4:0] outputs;
    logic [4:0] unknown = '0;
    int   samples = 0;

    always #(PERIOD / 2) clk_div = !clk_div;

    bist dut (
        .clk_div   (clk_div),
        .bist_rst_n(rst_n),
        .dout      (dout),
        .arm       (arm),
        .sign      (sign),
        .bist_done (bist_done),
        .bist_pass (bist_pass),
        .ring_mon  (ring_mon)
    );

    assign outputs = {ring_mon, bist_pass, bist_done, sign, arm};

    task automatic sample();
        for (int i = 0; i < 5; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        samples++;
    endtask

    // DOUT is unknown until the logic leaves reset, then alternates every few cycles
    initial begin
        // power-up with no reset
        repeat (3) @(posedge clk_div);
        #0.3 rst_n = 1'b0;

        // in reset, with the clock running
        #0.05 sample();
        repeat (8) begin
            @(negedge clk_div);
            sample();
        end

        // release between edges, then 300 cycles, more than a RING_MON period
        @(posedge clk_div);
        #0.47 rst_n = 1'b1;
        repeat (300) begin
            @(negedge clk_div);
            dout = ($time / 10) % 2;
            sample();
        end

        // asserted again after a run has started
        #0.2 rst_n = 1'b0;
        #0.05 sample();
        repeat (4) begin
            @(negedge clk_div);
            sample();
        end

        if (samples != 314) $fatal(1, "reset_tb lost samples");
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #10000;
        $fatal(1, "reset_tb did not finish");
    end

endmodule
