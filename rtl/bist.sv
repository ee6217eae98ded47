`timescale 1ns / 1ps

module bist (
    input  logic clk_div,
    input  logic bist_rst_n,
    input  logic dout,
    output logic arm,
    output logic sign,
    output logic bist_done,
    output logic bist_pass,
    output logic ring_mon
);

    logic dout_q;
    logic arm_d;
    logic sign_d;

    // boundary flip-flops
    // These are the kit's cells, kept out of bist_core, so that the test-mode run can
    // simulate them as transistors while bist_core runs in Icarus.
    (* keep *) sg13g2_dfrbp_1 arm_flop (
        .Q(arm), .Q_N(), .CLK(clk_div), .D(arm_d), .RESET_B(bist_rst_n)
    );

    (* keep *) sg13g2_dfrbp_1 sign_flop (
        .Q(sign), .Q_N(), .CLK(clk_div), .D(sign_d), .RESET_B(bist_rst_n)
    );

    (* keep *) sg13g2_dfrbp_1 dout_flop (
        .Q(dout_q), .Q_N(), .CLK(clk_div), .D(dout), .RESET_B(bist_rst_n)
    );

    bist_core core (
        .clk_div  (clk_div),
        .rst_n    (bist_rst_n),
        .dout_q   (dout_q),
        .arm_d    (arm_d),
        .sign_d   (sign_d),
        .bist_done(bist_done),
        .bist_pass(bist_pass),
        .ring_mon (ring_mon)
    );

endmodule

module bist_core (
    input  logic clk_div,
    input  logic rst_n,
    input  logic dout_q,
    output logic arm_d,
    output logic sign_d,
    output logic bist_done,
    output logic bist_pass,
    output logic ring_mon
);

    // The PRBS7 reaches LAST_STATE after 33 steps, in the check that compares the 32nd decision.
    localparam logic [6:0] SEED       = 7'h7e;
    localparam logic [6:0] LAST_STATE = 7'h48;

    logic [1:0] reset_sync;
    logic       run_n;
    logic [4:0] phase;
    logic [6:0] prbs;
    logic       prbs_next;
    logic       dout_r;
    logic       mismatch;
    logic       last;
    logic       primed;
    logic       strobe;
    logic       wrong;
    logic [2:0] monitor_low;
    logic       monitor_carry;
    logic [2:0] monitor_high;

    // reset synchroniser
    // The boundary flip-flops leave reset on BIST_RST_N itself. The core leaves it two
    // edges later and holds arm_d and sign_d low until then, so a release close to a
    // clock edge cannot change ARM or SIGN.
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // check phase, one-hot: phase[k] is high in the cycle after edge Ek
    always_ff @(posedge clk_div or negedge run_n)
        if (!run_n) phase <= 5'b01000;
        else        phase <= {phase[3:0], phase[4]};

    // sign sequence, PRBS7 (x^7 + x^6 + 1), one step at E1
    // prbs[0] is the sign of the current check and prbs[1] that of the check before.
    // The seed has bit 0 low, so SIGN is low in reset.
    assign prbs_next = prbs[6] ^ prbs[5];

    always_ff @(posedge clk_div or negedge run_n)
        if (!run_n)        prbs <= SEED;
        else if (phase[0]) prbs <= {prbs[5:0], prbs_next};

    // boundary flip-flop inputs: ARM high from E0 to E3, SIGN changes at E1
    assign arm_d  = phase[4] | phase[0] | phase[1];
    assign sign_d = phase[0] ? prbs_next : prbs[0];

    // second sampling stage
    always_ff @(posedge clk_div or negedge run_n)
        if (!run_n) dout_r <= 1'b0;
        else        dout_r <= dout_q;

    // compare
    // Each step is registered, because the slow corner leaves room for about two gates
    // between flip-flops. In phase 1, dout_r holds DOUT as sampled at E0, the decision of
    // the check before, and mismatch takes it at E2. The strobe is high in phase 2 from
    // the second check on, because the first check has no decision before it.
    always_ff @(posedge clk_div or negedge run_n)
        if (!run_n) begin
            mismatch <= 1'b0;
            last     <= 1'b0;
            primed   <= 1'b0;
            strobe   <= 1'b0;
        end else begin
            mismatch <= dout_r ^ prbs[1];
            last     <= prbs == LAST_STATE;
            primed   <= primed | phase[2];
            strobe   <= phase[1] & primed & !bist_done;
        end

    // flags, static from the last compare until reset
    always_ff @(posedge clk_div or negedge run_n)
        if (!run_n) begin
            wrong     <= 1'b0;
            bist_done <= 1'b0;
            bist_pass <= 1'b0;
        end else if (strobe) begin
            wrong     <= wrong | mismatch;
            bist_done <= last;
            bist_pass <= last & !wrong & !mismatch;
        end

    // ring monitor, CLK_DIV / 64, in two 3-bit halves with a registered carry
    always_ff @(posedge clk_div or negedge run_n)
        if (!run_n) begin
            monitor_low   <= '0;
            monitor_carry <= 1'b0;
            monitor_high  <= '0;
        end else begin
            monitor_low   <= monitor_low + 3'd1;
            monitor_carry <= monitor_low == 3'd6;
            if (monitor_carry) monitor_high <= monitor_high + 3'd1;
        end

    assign ring_mon = monitor_high[2];

endmodule

// Cosimulation wrapper for d_cosim, with one input and one output vector because
// the port order of the generated model is not that of the source.
//   in[0]  clk_div     out[0]  arm_d
//   in[1]  rst_n       out[1]  sign_d
//   in[2]  dout_q      out[2]  bist_done
//                      out[3]  bist_pass
//                      out[4]  ring_mon
module bist_cosim (
    input  logic [2:0] in,
    output logic [4:0] out
);

    bist_core core (
        .clk_div  (in[0]),
        .rst_n    (in[1]),
        .dout_q   (in[2]),
        .arm_d    (out[0]),
        .sign_d   (out[1]),
        .bist_done(out[2]),
        .bist_pass(out[3]),
        .ring_mon (out[4])
    );

endmodule
